// Behavioural model of the Onadem lock-in demodulator channel.
`timescale 1ns / 1ps

module onadem #(
    // SOURCES AND SUMNET
    parameter real R = 97.5e3,         // sumnet, per pin to the other input's common mode
    parameter real RS = 10e3,          // bridge source, per wire
    parameter real RR = 1e3,           // reference source, per wire

    // MULTIPLIER CORE, PIN VOLTAGES IN V
    parameter real K_PIN = 4.4,        // 1/V
    parameter real C_X = 0.0,          // Vx feedthrough
    parameter real C_Y = 0.0,          // Vy feedthrough
    parameter real C_X3Y = 0.0,        // 1/V^3
    parameter real C_XY3 = 0.0,        // 1/V^3
    parameter real C_X3Y3 = 0.0,       // 1/V^5
    parameter real CORE_BW = 6e6,      // Hz

    // FILTER
    parameter real FILTER_GAIN = 1.0,
    parameter real FILTER_F0 = 5e3,    // Hz
    parameter real FILTER_Q = 0.707,

    // OUTPUT
    parameter real VOUT_CM = 0.25,     // V
    parameter real VOUT_OFFSET = 0.0,  // V, differential at zero input
    parameter real VOUT_CM_TAU = 20e3, // ns, output common mode after en rises

    // POWER-DOWN
    parameter real PD_LEVEL = 0.0,     // V, both outputs while en is low

    parameter real STEP = 10.0         // ns
) (
    input  real xp,
    input  real xn,
    input  real yp,
    input  real yn,
    input  logic en,                   // high for on
    output real outp,
    output real outn
);

    localparam real PI = 3.14159265358979;
    localparam real DT = STEP * 1e-9;
    localparam real CORE_DECAY = 1.0 - $exp(-2.0 * PI * CORE_BW * DT);  // exact step of one pole
    localparam real FILTER_W0 = 2.0 * PI * FILTER_F0;
    localparam real CM_DECAY = 1.0 - $exp(-STEP / VOUT_CM_TAU);

    real vx, vy;        // differential pin voltages
    real product;       // core output at DC
    real core;          // core output behind its pole
    real band, low;     // filter integrator states
    real vcm;           // output common mode
    real vout;

    // SOURCES BEHIND THEIR RESISTANCES
    // Each pin sees R to the other input's common mode, so the sumnet divides every source.
    assign vx = (xp - xn) * R / (R + RS);
    assign vy = (yp - yn) * R / (R + RR);

    // PRODUCT, FEEDTHROUGH, COMPRESSION AND EXPANSION
    assign product = K_PIN * vx * vy + C_X * vx + C_Y * vy
                + C_X3Y * vx ** 3 * vy + C_XY3 * vx * vy ** 3 + C_X3Y3 * vx ** 3 * vy ** 3;

    // CORE POLE AND FILTER
    // The filter is a state-variable biquad, integrated semi-implicitly, which stays stable
    // for FILTER_W0 * DT far below one. The channel starts settled. In power-down every state
    // is cleared and the outputs sit at PD_LEVEL, so after en rises the channel wakes from rest.
    initial begin
        core = 0.0;
        band = 0.0;
        low = 0.0;
        vcm = VOUT_CM;
    end

    always #(STEP) begin
        if (en === 1'b1) begin
            core = core + (product - core) * CORE_DECAY;
            band = band + DT * FILTER_W0 * (FILTER_GAIN * core - low - band / FILTER_Q);
            low = low + DT * FILTER_W0 * band;
            vcm = vcm + (VOUT_CM - vcm) * CM_DECAY;
        end else begin
            core = 0.0;
            band = 0.0;
            low = 0.0;
            vcm = PD_LEVEL;
        end
    end

    // OUTPUT
    assign vout = (en === 1'b1) ? low + VOUT_OFFSET : 0.0;
    assign outp = vcm + vout / 2.0;
    assign outn = vcm - vout / 2.0;

endmodule
