// ----------------------------------------------------------------------------
// riegel.sv : real-number model of the chopped front-end
// ----------------------------------------------------------------------------
// The model solves the charge of the switched-capacitor network at each
// chopper edge and steps the OTA between edges. Its nodes are GP, GN, OUTP
// and OUTN. Voltages are in volts, charges in coulombs and times in seconds.
// The input charge drawn from INP and INN is kept in input_charge_p and
// input_charge_n, which model/electrode.sv reads.
`timescale 1ns/1ps

module riegel_model #(
    // Defaults are typical-corner values. Fitted ones come from the model
    // bench's block runs (riegel/model.py), the others from README section 2
    // and the netlists.
    // time base
    parameter real STEP          = 0.5e-6,     // s, longest step between events
    // capacitors, per side
    parameter real CIN           = 10.013e-12, // input capacitor
    parameter real CFB           = 242.06e-15, // feedback capacitor
    parameter real CPF           = 242.06e-15, // positive-feedback capacitor
    parameter real CP            = 740.7e-15,  // at GP, OTA input included
    parameter real CBOTTOM       = 118.8e-15,  // AP bottom plate, switches and wires
    parameter real CWIRE         = 81.2e-15,   // INP pin, switches and wires
    parameter real CLOAD         = 2.489e-12,  // output, 2 pF bench load included
    parameter real CIN_MISMATCH  = 0.0,        // (P - N) / mean
    parameter real CFB_MISMATCH  = 0.0,        // (P - N) / mean
    // OTA and loops
    parameter real A0            = 24.32e3,    // open-loop DC gain, RRL output open
    parameter real GM            = 57.61e-6,   // S, differential transconductance
    parameter real ISLEW         = 4e-6,       // A, tail current
    parameter real GM_CMFB       = 14e-6,      // S, CMFB pair, I / (n UT) at 0.5 uA
    parameter real VOUT_LOW      = 0.25,       // output swing limits of the plan
    parameter real VOUT_HIGH     = 0.75,
    // input bias
    parameter real RPSEUDO       = 1.170e9,    // pseudo-resistor, GP to VCMI
    parameter real VCMI          = 0.5425,     // input bias of the OTA
    // residues, worst of the six mismatch samples at tt
    parameter real OFFSET        = 7.0e-6,     // input-referred residual offset
    parameter real RIPPLE        = 8.4e-3,     // Vpp, output square wave
    // noise, input-referred, held phase
    parameter real NOISE_WHITE   = 36.50e-9,   // V/rtHz
    parameter real NOISE_CORNER  = 14.34e3,    // Hz, 1/f corner
    parameter int  SEED          = 1,
    // power
    parameter real T_START       = 58.6e-6,    // s, reference start-up
    parameter real I_ACTIVE      = 13.15e-6,   // A
    parameter real I_POWER_DOWN  = 9.6e-9      // A, ff_hot, the one corner measured
) (
    input  real  VDD,
    input  real  VSS,
    input  real  INP,
    input  real  INN,
    output real  OUTP,
    output real  OUTN,
    input  real  VCM,
    input  logic CLK,
    input  logic PD,
    output logic READY
);

    // ------------------------------------------------------------------------
    // Network
    // ------------------------------------------------------------------------
    // Nodes 0 to 4 are driven, 5 to 8 are solved while the amplifier runs.
    localparam int GROUND = 0, PIN_P = 1, PIN_N = 2, COMMON = 3, BIAS = 4;
    localparam int GP = 5, GN = 6, OP = 7, ON = 8;
    localparam int NODES = 9, SOLVED = 4, CAPS = 14;

    localparam int OFF = 0, HOLD = 1, PHASE1 = 2, PHASE2 = 3;

    // 1/f noise from relaxation processes two a decade, 300 Hz to 300 kHz.
    // Only the noise near the odd chopper harmonics reaches the baseband
    // output, so the spectrum below 300 Hz is left flat.
    localparam int  POLES         = 7;
    localparam real POLE_LOW      = 300.0;
    localparam real POLES_PER_LOG = 2.0 / 2.302585093;

    localparam real PI = 3.141592653589793;

    real cap     [0:CAPS-1];
    real charge  [0:CAPS-1];     // on plate a
    int  plate_a [0:CAPS-1];
    int  plate_b [0:CAPS-1];
    real v       [0:NODES-1];

    real matrix  [0:SOLVED*SOLVED-1];
    real rhs     [0:SOLVED-1];

    real pole_state [0:POLES-1];
    real pole_decay [0:POLES-1];
    real pole_drive [0:POLES-1];
    real noise      = 0.0;
    int  seed       = SEED;

    int  state      = OFF;
    real t_last     = 0.0;
    real cin_p, cin_n, cfb_p, cfb_n;
    real beta, ota_offset, noise_scale;

    // ports of the testbenches
    real  input_charge_p  = 0.0;     // drawn from INP since time 0
    real  input_charge_n  = 0.0;
    real  input_current_p = 0.0;     // over the last step
    real  input_current_n = 0.0;
    real  supply_current  = 0.0;
    event stepped;

    logic bias_ok = 1'b0;
    logic hold_logic;
    logic ready_logic;

    // The sequencer's reset starts high and falls at time zero, as the
    // co-simulation's bridge gives it. A reset held low from the start has
    // no falling edge, and READY stayed unknown until the first clock.
    logic sequencer_reset_n = 1'b1;
    initial sequencer_reset_n <= 1'b0;
    always @(bias_ok or PD) sequencer_reset_n <= bias_ok & ~PD;

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    // Its clock comes through clkgen on VDDD, which the header cuts in
    // power-down. Its reset is BIAS_OK and not PD, as in ip/power.spice.
    seq #(
        .N_HOLD  (6),
        .N_READY (2)
    ) sequencer (
        .clk   (CLK & ~PD),
        .rst_n (sequencer_reset_n),
        .hold  (hold_logic),
        .ready (ready_logic)
    );

    assign READY = ready_logic & ~PD;

    // ------------------------------------------------------------------------
    // Reference start-up
    // ------------------------------------------------------------------------
    always begin : reference
        bias_ok = 1'b0;
        wait (PD === 1'b0);
        fork : starting
            #(T_START * 1.0e9) bias_ok = 1'b1;
            wait (PD !== 1'b0);
        join_any
        disable starting;
        wait (PD !== 1'b0);
    end

    // ------------------------------------------------------------------------
    // Topology
    // ------------------------------------------------------------------------
    function automatic int state_now();
        if (PD !== 1'b0 || bias_ok !== 1'b1) return OFF;
        if (hold_logic !== 1'b0)             return HOLD;
        return (CLK === 1'b1) ? PHASE1 : PHASE2;
    endfunction

    // plates of each capacitor in a state, input chopper and PFL on PG1, PG2
    task automatic connect(input int s);
        int ap, an, fp, fn, ca1, cb1, ca2, cb2;
        case (s)
            PHASE1:  begin ap = PIN_P;  an = PIN_N;  fp = ON;     fn = OP;
                           ca1 = PIN_P; cb1 = OP;    ca2 = PIN_N; cb2 = ON; end
            PHASE2:  begin ap = PIN_N;  an = PIN_P;  fp = OP;     fn = ON;
                           ca1 = PIN_N; cb1 = ON;    ca2 = PIN_P; cb2 = OP; end
            default: begin ap = COMMON; an = COMMON; fp = COMMON; fn = COMMON;
                           ca1 = COMMON; cb1 = COMMON; ca2 = COMMON; cb2 = COMMON; end
        endcase
        plate_a[0]  = ap;    plate_b[0]  = GP;       // Cin P
        plate_a[1]  = an;    plate_b[1]  = GN;       // Cin N
        plate_a[2]  = ap;    plate_b[2]  = GROUND;   // bottom plate P
        plate_a[3]  = an;    plate_b[3]  = GROUND;   // bottom plate N
        plate_a[4]  = fp;    plate_b[4]  = GP;       // Cfb P
        plate_a[5]  = fn;    plate_b[5]  = GN;       // Cfb N
        plate_a[6]  = GP;    plate_b[6]  = GROUND;   // Cp P
        plate_a[7]  = GN;    plate_b[7]  = GROUND;   // Cp N
        plate_a[8]  = OP;    plate_b[8]  = GROUND;   // load P
        plate_a[9]  = ON;    plate_b[9]  = GROUND;   // load N
        plate_a[10] = ca1;   plate_b[10] = cb1;      // Cpf 1
        plate_a[11] = ca2;   plate_b[11] = cb2;      // Cpf 2
        plate_a[12] = PIN_P; plate_b[12] = GROUND;   // pin wire P
        plate_a[13] = PIN_N; plate_b[13] = GROUND;   // pin wire N
    endtask

    // driven node levels, offset in series with the pins
    task automatic set_levels(input int s);
        v[GROUND] = VSS;
        v[PIN_P]  = INP + OFFSET / 2.0;
        v[PIN_N]  = INN - OFFSET / 2.0;
        v[COMMON] = VCM;
        v[BIAS]   = VCMI;
        if (s == OFF) begin
            v[GP] = VSS;  v[GN] = VSS;  v[OP] = VSS;  v[ON] = VSS;
        end else if (s == HOLD) begin
            v[GP] = VCMI; v[GN] = VCMI; v[OP] = VCM;  v[ON] = VCM;
        end
    endtask

    // ------------------------------------------------------------------------
    // Solver
    // ------------------------------------------------------------------------
    function automatic bit solved(input int node);
        return node >= GP && (state == PHASE1 || state == PHASE2);
    endfunction

    task automatic add(input int row, input int node, input real value);
        if (solved(node)) matrix[(row - GP) * SOLVED + node - GP] += value;
        else              rhs[row - GP] -= value * v[node];
    endtask

    // Gaussian elimination with partial pivoting, result in rhs
    task automatic eliminate();
        int  pivot;
        real factor, swap;
        for (int col = 0; col < SOLVED; col++) begin
            pivot = col;
            for (int row = col + 1; row < SOLVED; row++)
                if ($abs(matrix[row * SOLVED + col]) > $abs(matrix[pivot * SOLVED + col])) pivot = row;
            if (pivot != col) begin
                for (int k = 0; k < SOLVED; k++) begin
                    swap = matrix[col * SOLVED + k];
                    matrix[col * SOLVED + k]   = matrix[pivot * SOLVED + k];
                    matrix[pivot * SOLVED + k] = swap;
                end
                swap = rhs[col]; rhs[col] = rhs[pivot]; rhs[pivot] = swap;
            end
            for (int row = col + 1; row < SOLVED; row++) begin
                factor = matrix[row * SOLVED + col] / matrix[col * SOLVED + col];
                for (int k = col; k < SOLVED; k++)
                    matrix[row * SOLVED + k] -= factor * matrix[col * SOLVED + k];
                rhs[row] -= factor * rhs[col];
            end
        end
        for (int row = SOLVED - 1; row >= 0; row--) begin
            for (int k = row + 1; k < SOLVED; k++)
                rhs[row] -= matrix[row * SOLVED + k] * rhs[k];
            rhs[row] /= matrix[row * SOLVED + row];
        end
    endtask

    // One implicit step of dt with the plates as connected now. Each solved
    // node keeps the charge of the plates that it holds, plus dt times the
    // currents at the end of the step. drive is the OTA's differential
    // output current, or the slew limit when limited is set.
    task automatic build(input real dt, input real chop, input bit limited, input real drive);
        int  a, b;
        real g_out;
        g_out = GM / A0;
        for (int k = 0; k < SOLVED * SOLVED; k++) matrix[k] = 0.0;
        for (int k = 0; k < SOLVED; k++) rhs[k] = 0.0;
        for (int k = 0; k < CAPS; k++) begin
            a = plate_a[k];
            b = plate_b[k];
            if (solved(a)) begin
                add(a, a, cap[k]);
                add(a, b, -cap[k]);
                rhs[a - GP] += charge[k];
            end
            if (solved(b)) begin
                add(b, b, cap[k]);
                add(b, a, -cap[k]);
                rhs[b - GP] -= charge[k];
            end
        end
        // pseudo-resistors
        add(GP, GP, dt / RPSEUDO);  add(GP, BIAS, -dt / RPSEUDO);
        add(GN, GN, dt / RPSEUDO);  add(GN, BIAS, -dt / RPSEUDO);
        // output conductance and common-mode feedback
        add(OP, OP, dt * (g_out + GM_CMFB / 2.0));  add(OP, ON, dt * GM_CMFB / 2.0);
        add(ON, ON, dt * (g_out + GM_CMFB / 2.0));  add(ON, OP, dt * GM_CMFB / 2.0);
        rhs[OP - GP] += dt * (g_out + GM_CMFB) * VCM;
        rhs[ON - GP] += dt * (g_out + GM_CMFB) * VCM;
        // chopped transconductance
        if (limited) begin
            rhs[OP - GP] += dt * chop * drive / 2.0;
            rhs[ON - GP] -= dt * chop * drive / 2.0;
        end else begin
            add(OP, GP, -dt * chop * GM / 2.0);  add(OP, GN,  dt * chop * GM / 2.0);
            add(ON, GP,  dt * chop * GM / 2.0);  add(ON, GN, -dt * chop * GM / 2.0);
            rhs[OP - GP] += dt * chop * GM / 2.0 * (noise + ota_offset);
            rhs[ON - GP] -= dt * chop * GM / 2.0 * (noise + ota_offset);
        end
    endtask

    task automatic integrate(input real dt);
        real chop, current;
        chop = (state == PHASE1) ? 1.0 : -1.0;
        build(dt, chop, 1'b0, 0.0);
        eliminate();
        current = GM * (rhs[GP - GP] - rhs[GN - GP] + noise + ota_offset);
        if ($abs(current) > ISLEW) begin
            build(dt, chop, 1'b1, (current > 0.0) ? ISLEW : -ISLEW);
            eliminate();
        end
        for (int node = GP; node <= ON; node++) v[node] = rhs[node - GP];
        limit_swing();
    endtask

    task automatic limit_swing();
        for (int node = OP; node <= ON; node++) begin
            if (v[node] > VOUT_HIGH) v[node] = VOUT_HIGH;
            if (v[node] < VOUT_LOW)  v[node] = VOUT_LOW;
        end
    endtask

    // ------------------------------------------------------------------------
    // Fixed step
    // ------------------------------------------------------------------------
    // Between edges the plates stay put, so a step of STEP is linear in the
    // old node levels and the pin moves, z' = A z + B du + c + d n, with
    // M = Cuu + STEP G and A = M^-1 Cuu. The maps of both phases are made
    // once, because Icarus takes about a microsecond a statement and the
    // general solve costs some hundred statements.
    localparam int MAP = SOLVED * SOLVED + 7 * SOLVED + 2;
    real maps    [0:2*MAP-1];
    real map_now [0:MAP-1];

    real column [0:SOLVED-1];
    real result [0:SOLVED-1];

    // result = M^-1 column
    task automatic times_inverse(input int phase);
        build(STEP, (phase == PHASE1) ? 1.0 : -1.0, 1'b0, 0.0);
        for (int k = 0; k < SOLVED; k++) rhs[k] = column[k];
        eliminate();
        for (int k = 0; k < SOLVED; k++) result[k] = rhs[k];
    endtask

    task automatic store_result(input int offset);
        for (int k = 0; k < SOLVED; k++) maps[offset + k] = result[k];
    endtask

    // A map holds A by rows, then the columns for the pin moves of P and N,
    // for VCMI and VCM and for the OTA input n, then the couplings of the
    // pins to the solved nodes and the total capacitance at each pin.
    task automatic make_map(input int phase);
        real cuu    [0:SOLVED*SOLVED-1];
        real couple [0:2*SOLVED-1];
        int  base;
        real g_out, chop;
        g_out = GM / A0;
        chop  = (phase == PHASE1) ? 1.0 : -1.0;
        base  = (phase - PHASE1) * MAP;
        state = phase;
        connect(phase);
        for (int k = 0; k < CAPS; k++) charge[k] = 0.0;
        for (int k = 0; k < NODES; k++) v[k] = 0.0;
        build(0.0, chop, 1'b0, 0.0);
        for (int k = 0; k < SOLVED * SOLVED; k++) cuu[k] = matrix[k];
        for (int pin = 0; pin < 2; pin++) begin
            v[PIN_P + pin] = 1.0;
            build(0.0, chop, 1'b0, 0.0);
            for (int k = 0; k < SOLVED; k++) couple[pin * SOLVED + k] = rhs[k];
            v[PIN_P + pin] = 0.0;
        end
        for (int j = 0; j < SOLVED; j++) begin
            for (int k = 0; k < SOLVED; k++) column[k] = cuu[k * SOLVED + j];
            times_inverse(phase);
            for (int k = 0; k < SOLVED; k++) maps[base + k * SOLVED + j] = result[k];
        end
        for (int pin = 0; pin < 2; pin++) begin
            for (int k = 0; k < SOLVED; k++) column[k] = couple[pin * SOLVED + k];
            times_inverse(phase);
            store_result(base + SOLVED * SOLVED + pin * SOLVED);
        end
        column[0] = STEP / RPSEUDO;  column[1] = STEP / RPSEUDO;  column[2] = 0.0;  column[3] = 0.0;
        times_inverse(phase);
        store_result(base + SOLVED * SOLVED + 2 * SOLVED);
        column[0] = 0.0;  column[1] = 0.0;
        column[2] = STEP * (g_out + GM_CMFB);  column[3] = STEP * (g_out + GM_CMFB);
        times_inverse(phase);
        store_result(base + SOLVED * SOLVED + 3 * SOLVED);
        column[2] = STEP * chop * GM / 2.0;  column[3] = -STEP * chop * GM / 2.0;
        times_inverse(phase);
        store_result(base + SOLVED * SOLVED + 4 * SOLVED);
        for (int k = 0; k < 2 * SOLVED; k++) maps[base + SOLVED * SOLVED + 5 * SOLVED + k] = couple[k];
        maps[base + MAP - 2] = 0.0;
        maps[base + MAP - 1] = 0.0;
        for (int k = 0; k < CAPS; k++) begin
            if (plate_a[k] == PIN_P || plate_b[k] == PIN_P) maps[base + MAP - 2] += cap[k];
            if (plate_a[k] == PIN_N || plate_b[k] == PIN_N) maps[base + MAP - 1] += cap[k];
        end
    endtask

    // one step of STEP by the map of the present phase, pins in v from the
    // last step
    task automatic fast_step(output bit done, output real q_p, output real q_n);
        real z0, z1, z2, z3, du_p, du_n, n, y0, y1, y2, y3;
        z0   = v[GP];
        z1   = v[GN];
        z2   = v[OP];
        z3   = v[ON];
        du_p = INP + OFFSET / 2.0 - v[PIN_P];
        du_n = INN - OFFSET / 2.0 - v[PIN_N];
        n    = noise + ota_offset;
        y0 = map_now[0]  * z0 + map_now[1]  * z1 + map_now[2]  * z2 + map_now[3]  * z3
           + map_now[16] * du_p + map_now[20] * du_n + map_now[24] * VCMI + map_now[28] * VCM + map_now[32] * n;
        y1 = map_now[4]  * z0 + map_now[5]  * z1 + map_now[6]  * z2 + map_now[7]  * z3
           + map_now[17] * du_p + map_now[21] * du_n + map_now[25] * VCMI + map_now[29] * VCM + map_now[33] * n;
        y2 = map_now[8]  * z0 + map_now[9]  * z1 + map_now[10] * z2 + map_now[11] * z3
           + map_now[18] * du_p + map_now[22] * du_n + map_now[26] * VCMI + map_now[30] * VCM + map_now[34] * n;
        y3 = map_now[12] * z0 + map_now[13] * z1 + map_now[14] * z2 + map_now[15] * z3
           + map_now[19] * du_p + map_now[23] * du_n + map_now[27] * VCMI + map_now[31] * VCM + map_now[35] * n;
        done = $abs(GM * (y0 - y1 + n)) <= ISLEW;
        if (!done) return;
        q_p = map_now[44] * du_p - map_now[36] * (y0 - z0) - map_now[37] * (y1 - z1)
                                 - map_now[38] * (y2 - z2) - map_now[39] * (y3 - z3);
        q_n = map_now[45] * du_n - map_now[40] * (y0 - z0) - map_now[41] * (y1 - z1)
                                 - map_now[42] * (y2 - z2) - map_now[43] * (y3 - z3);
        v[GP] = y0;
        v[GN] = y1;
        v[OP] = y2;
        v[ON] = y3;
        v[PIN_P] += du_p;
        v[PIN_N] += du_n;
        limit_swing();
    endtask

    // ------------------------------------------------------------------------
    // Noise
    // ------------------------------------------------------------------------
    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // decay and drive of each relaxation process over dt
    task automatic pole_terms(input int k, input real dt, output real decay, output real drive);
        real f_pole;
        f_pole = POLE_LOW * $pow(10.0, k / 2.0);
        decay  = $exp(-2.0 * PI * f_pole * dt);
        drive  = $sqrt((1.0 - decay * decay) * NOISE_WHITE * NOISE_WHITE * NOISE_CORNER / POLES_PER_LOG);
    endtask

    // white plus 1/f at the OTA input, held for the step dt
    task automatic next_noise(input real dt);
        real flicker, decay, drive;
        bit  fixed;
        if (noise_scale == 0.0) return;
        fixed   = $abs(dt - STEP) < 1.0e-6 * STEP;
        flicker = 0.0;
        for (int k = 0; k < POLES; k++) begin
            if (fixed) begin
                decay = pole_decay[k];
                drive = pole_drive[k];
            end else pole_terms(k, dt, decay, drive);
            pole_state[k] = decay * pole_state[k] + drive * normal();
            flicker += pole_state[k];
        end
        noise = noise_scale * (flicker + NOISE_WHITE / $sqrt(2.0 * dt) * normal());
    endtask

    // ------------------------------------------------------------------------
    // Time step
    // ------------------------------------------------------------------------
    // Plates that join a pin bring their charge with them, so the charge that
    // a pin delivers is the new charge of its plates less what they held.
    task automatic pin_charge(output real q_p, output real q_n);
        q_p = 0.0;
        q_n = 0.0;
        for (int k = 0; k < CAPS; k++) begin
            if (plate_a[k] == PIN_P) q_p += charge[k];
            if (plate_a[k] == PIN_N) q_n += charge[k];
            if (plate_b[k] == PIN_P) q_p -= charge[k];
            if (plate_b[k] == PIN_N) q_n -= charge[k];
        end
    endtask

    task automatic store_charge();
        for (int k = 0; k < CAPS; k++) charge[k] = cap[k] * (v[plate_a[k]] - v[plate_b[k]]);
    endtask

    function automatic bit running(input int s);
        return s == PHASE1 || s == PHASE2;
    endfunction

    task automatic advance();
        real now, dt, q_p, q_n, before_p, before_n, after_p, after_n;
        int  next;
        bit  done;
        now  = $realtime * 1.0e-9;
        dt   = now - t_last;
        next = state_now();
        done = 1'b0;
        // step in the present state
        if (running(state) && dt > 0.0) next_noise(dt);
        if (running(state) && $abs(dt - STEP) < 1.0e-6 * STEP && v[GROUND] == VSS) fast_step(done, q_p, q_n);
        if (!done) begin
            store_charge();
            pin_charge(before_p, before_n);
            set_levels(state);
            if (running(state)) integrate(dt);
            store_charge();
            pin_charge(after_p, after_n);
            q_p = after_p - before_p;
            q_n = after_n - before_n;
        end
        // switch in zero time
        if (next != state) begin
            store_charge();
            state = next;
            connect(state);
            set_levels(state);
            pin_charge(before_p, before_n);
            if (running(state)) begin
                integrate(0.0);
                for (int k = 0; k < MAP; k++) map_now[k] = maps[(state - PHASE1) * MAP + k];
            end
            store_charge();
            pin_charge(after_p, after_n);
            q_p += after_p - before_p;
            q_n += after_n - before_n;
        end
        input_charge_p += q_p;
        input_charge_n += q_n;
        if (dt > 0.0) begin
            input_current_p = q_p / dt;
            input_current_n = q_n / dt;
        end
        OUTP           = v[OP];
        OUTN           = v[ON];
        supply_current = (PD === 1'b0) ? I_ACTIVE : I_POWER_DOWN;
        t_last         = now;
        -> stepped;
    endtask

    // ------------------------------------------------------------------------
    // Processes
    // ------------------------------------------------------------------------
    initial begin
        cin_p = CIN * (1.0 + CIN_MISMATCH / 2.0);
        cin_n = CIN * (1.0 - CIN_MISMATCH / 2.0);
        cfb_p = CFB * (1.0 + CFB_MISMATCH / 2.0);
        cfb_n = CFB * (1.0 - CFB_MISMATCH / 2.0);
        cap[0]  = cin_p;   cap[1]  = cin_n;
        cap[2]  = CBOTTOM; cap[3]  = CBOTTOM;
        cap[4]  = cfb_p;   cap[5]  = cfb_n;
        cap[6]  = CP;      cap[7]  = CP;
        cap[8]  = CLOAD;   cap[9]  = CLOAD;
        cap[10] = CPF;     cap[11] = CPF;
        cap[12] = CWIRE;   cap[13] = CWIRE;
        // The ripple is the RRL's residue, an OTA offset that the output
        // chopper turns into a square wave of RIPPLE peak to peak.
        beta        = CFB / (CIN + CFB + CP);
        ota_offset  = RIPPLE * beta / 2.0;
        // input-referred noise moved to the OTA input
        noise_scale = CIN / (CIN + CFB + CP);
        if (NOISE_WHITE == 0.0) noise_scale = 0.0;
        for (int k = 0; k < POLES; k++) begin
            pole_state[k] = 0.0;
            pole_terms(k, STEP, pole_decay[k], pole_drive[k]);
        end
        for (int k = 0; k < CAPS; k++) charge[k] = 0.0;
        for (int k = 0; k < NODES; k++) v[k] = 0.0;
        make_map(PHASE1);
        make_map(PHASE2);
        for (int k = 0; k < CAPS; k++) charge[k] = 0.0;
        for (int k = 0; k < NODES; k++) v[k] = 0.0;
        state = OFF;
        connect(OFF);
        OUTP = 0.0;
        OUTN = 0.0;
    end

    always #(STEP * 1.0e9) advance();

    always @(CLK or PD or bias_ok or hold_logic) advance();

endmodule
