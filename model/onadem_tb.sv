// Testbench that drives the model with in-phase sines and prints its settled mean output.
`timescale 1ns / 1ps

module onadem_tb;

    // STIMULUS
    parameter real VX_AMP = 0.2;       // V
    parameter real VX_DC = 0.0;        // V
    parameter real VY_AMP = 0.2;       // V
    parameter real VY_DC = 0.0;        // V
    parameter real VICM = 0.2;         // V
    parameter real FREF = 100e3;       // Hz
    parameter real STOP = 500e3;       // ns
    parameter real WINDOW = 50e3;      // ns, ten periods of the 200 kHz residue
    parameter real STEP = 10.0;        // ns
    parameter real EN_RISE = 0.0;      // ns, en is low before it

    // MODEL, SET PER CORNER FROM THE BLOCK RUNS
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
    logic en;
    real phase;
    real sum = 0.0;
    real sum_cm = 0.0;
    integer count = 0;

    onadem #(
        .R(R), .RS(RS), .RR(RR),
        .K_PIN(K_PIN), .C_X(C_X), .C_Y(C_Y), .C_X3Y(C_X3Y), .C_XY3(C_XY3), .C_X3Y3(C_X3Y3),
        .CORE_BW(CORE_BW),
        .FILTER_GAIN(FILTER_GAIN), .FILTER_F0(FILTER_F0), .FILTER_Q(FILTER_Q),
        .VOUT_CM(VOUT_CM), .VOUT_OFFSET(VOUT_OFFSET), .VOUT_CM_TAU(VOUT_CM_TAU), .PD_LEVEL(PD_LEVEL),
        .STEP(STEP)
    ) dut (.xp(xp), .xn(xn), .yp(yp), .yn(yn), .en(en), .outp(outp), .outn(outn));

    // ENABLE
    initial begin
        en = EN_RISE <= 0.0;
        if (EN_RISE > 0.0) begin
            #(EN_RISE);
            en = 1'b1;
        end
    end

    // BRIDGE AND REFERENCE SOURCES
    // Updated half a step off the model's own step, so the two blocks never race.
    initial begin
        xp = VICM + VX_DC / 2.0;
        xn = VICM - VX_DC / 2.0;
        yp = VICM + VY_DC / 2.0;
        yn = VICM - VY_DC / 2.0;
        #(STEP / 2.0);
        forever begin
            phase = 2.0 * PI * FREF * $realtime * 1e-9;
            xp = VICM + (VX_DC + VX_AMP * $sin(phase)) / 2.0;
            xn = VICM - (VX_DC + VX_AMP * $sin(phase)) / 2.0;
            yp = VICM + (VY_DC + VY_AMP * $sin(phase)) / 2.0;
            yn = VICM - (VY_DC + VY_AMP * $sin(phase)) / 2.0;
            #(STEP);
        end
    end

    // SETTLED MEAN
    always #(STEP) if ($realtime > STOP - WINDOW) begin
        sum = sum + (outp - outn);
        sum_cm = sum_cm + (outp + outn) / 2.0;
        count = count + 1;
    end

    initial begin
        #(STOP + STEP / 4.0);
        $display("vout_mv = %.6f", sum / count * 1e3);
        $display("vcm_mv = %.6f", sum_cm / count * 1e3);
        $display("samples = %0d", count);
        $finish;
    end

endmodule
