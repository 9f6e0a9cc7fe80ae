// ----------------------------------------------------------------------------
// electrode.sv : electrode pair, R parallel C on each input
// ----------------------------------------------------------------------------
// Each side is R parallel C from its source to its pin. The pin current is
// the macro's input charge, read from riegel_model's input_charge_p and
// input_charge_n through CHARGE_P and CHARGE_N. MISMATCH raises R and C of
// the P side and lowers those of the N side by half of it each.
`timescale 1ns/1ps

module electrode #(
    parameter real R        = 51e3,      // Ohm
    parameter real C        = 47e-9,     // F
    parameter real MISMATCH = 0.0,       // (P - N) / mean, on R and C alike
    parameter real STEP     = 0.5e-6     // s, longest step between events
) (
    input  real SP,
    input  real SN,
    input  real CHARGE_P,                // C, drawn from INP since time 0
    input  real CHARGE_N,
    output real INP,
    output real INN
);

    real r_p, c_p, r_n, c_n;
    real drop_p   = 0.0;                 // SP - INP
    real drop_n   = 0.0;
    real charge_p = 0.0;
    real charge_n = 0.0;
    real t_last   = 0.0;

    // one implicit step of R parallel C, charged by the pin charge
    task automatic advance();
        real now, dt;
        now    = $realtime * 1.0e-9;
        dt     = now - t_last;
        drop_p = (drop_p + (CHARGE_P - charge_p) / c_p) / (1.0 + dt / (r_p * c_p));
        drop_n = (drop_n + (CHARGE_N - charge_n) / c_n) / (1.0 + dt / (r_n * c_n));
        charge_p = CHARGE_P;
        charge_n = CHARGE_N;
        t_last   = now;
        INP      = SP - drop_p;
        INN      = SN - drop_n;
    endtask

    initial begin
        r_p = R * (1.0 + MISMATCH / 2.0);
        c_p = C * (1.0 + MISMATCH / 2.0);
        r_n = R * (1.0 - MISMATCH / 2.0);
        c_n = C * (1.0 - MISMATCH / 2.0);
    end

    always #(STEP * 1.0e9) advance();

    always @(SP or SN or CHARGE_P or CHARGE_N) advance();

endmodule
