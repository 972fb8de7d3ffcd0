// Testbench that records the model's core output on a DC grid or under a Vx sine.
`timescale 1ns / 1ps

module records_tb;

    // STIMULUS
    parameter integer SINE = 0;        // 0 DC grid, 1 Vx sine on a DC Vy
    parameter integer POINTS = 41;     // grid levels on each input
    parameter real VMAX = 0.2;         // V, grid edge
    parameter real SETTLE = 1e3;       // ns a grid point
    parameter real VX_AMP = 0.2;       // V, sine peak
    parameter real VY_DC = 0.2;        // V
    parameter real FREF = 100e3;       // Hz
    parameter real START = 50e3;       // ns, sine record start
    parameter real STOP = 250e3;       // ns, sine record end
    parameter real VICM = 0.2;         // V
    parameter real STEP = 10.0;        // ns

    // MODEL
    parameter real R = 97.5e3;
    parameter real RS = 10e3;
    parameter real RR = 1e3;
    parameter real K_PIN = 4.4;
    parameter real C_X = 0.0;
    parameter real C_Y = 0.0;
    parameter real C_X3Y = 0.0;
    parameter real C_XY3 = 0.0;
    parameter real C_X3Y3 = 0.0;
    parameter real CORE_BW = 6e6;
    parameter real FILTER_GAIN = 1.0;
    parameter real FILTER_F0 = 5e3;
    parameter real FILTER_Q = 0.707;
    parameter real VOUT_CM = 0.25;
    parameter real VOUT_OFFSET = 0.0;
    parameter real VOUT_CM_TAU = 20e3;
    parameter real PD_LEVEL = 0.0;

    localparam real PI = 3.14159265358979;

    real xp, xn, yp, yn, outp, outn;
    logic en = 1'b1;
    real vx, vy;
    integer i, j;

    onadem #(
        .R(R), .RS(RS), .RR(RR),
        .K_PIN(K_PIN), .C_X(C_X), .C_Y(C_Y), .C_X3Y(C_X3Y), .C_XY3(C_XY3), .C_X3Y3(C_X3Y3),
        .CORE_BW(CORE_BW),
        .FILTER_GAIN(FILTER_GAIN), .FILTER_F0(FILTER_F0), .FILTER_Q(FILTER_Q),
        .VOUT_CM(VOUT_CM), .VOUT_OFFSET(VOUT_OFFSET), .VOUT_CM_TAU(VOUT_CM_TAU), .PD_LEVEL(PD_LEVEL),
        .STEP(STEP)
    ) dut (.xp(xp), .xn(xn), .yp(yp), .yn(yn), .en(en), .outp(outp), .outn(outn));

    task drive(input real x, input real y);
        xp = VICM + x / 2.0;
        xn = VICM - x / 2.0;
        yp = VICM + y / 2.0;
        yn = VICM - y / 2.0;
    endtask

    // Inputs move half a step off the model's own step, so the two never race.
    initial begin
        drive(0.0, SINE ? VY_DC : 0.0);
        #(STEP / 2.0);
        if (SINE) begin
            while ($realtime < STOP) begin
                drive(VX_AMP * $sin(2.0 * PI * FREF * $realtime * 1e-9), VY_DC);
                #(STEP);
            end
        end else begin
            for (j = 0; j < POINTS; j = j + 1)
                for (i = 0; i < POINTS; i = i + 1) begin
                    vx = -VMAX + 2.0 * VMAX * i / (POINTS - 1);
                    vy = -VMAX + 2.0 * VMAX * j / (POINTS - 1);
                    drive(vx, vy);
                    #(SETTLE);
                    $display("point %0d %0d %.9e", i, j, dut.core);
                end
        end
        $display("done");
        $finish;
    end

    // SINE RECORD
    initial if (SINE) begin
        #(STEP / 4.0);
        forever begin
            if ($realtime >= START) $display("sample %.6f %.9e", $realtime, dut.core);
            #(STEP);
        end
    end

endmodule
