// ----------------------------------------------------------------------------
// seq_reset_tb.sv : reset test of the sequencer and the model's READY
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module seq_reset_tb;

    localparam realtime PERIOD = 100_000.0;    // 10 kHz chopper
    localparam realtime SETTLE = 1.0;
    localparam realtime ACTIVE = 3_000_000.0;  // model awake, past READY
    localparam realtime LIMIT  = 40_000_000.0; // watchdog, simulated time
    localparam real     V_DD   = 1.2;
    localparam real     V_CM   = 0.45;

    // ------------------------------------------------------------------------
    // Sequencer alone
    // ------------------------------------------------------------------------
    logic seq_clk   = 1'bx;
    logic seq_rst_n = 1'bz;
    wire  hold;
    wire  ready;

    seq dut (
        .clk   (seq_clk),
        .rst_n (seq_rst_n),
        .hold  (hold),
        .ready (ready)
    );

    // ------------------------------------------------------------------------
    // Model
    // ------------------------------------------------------------------------
    logic model_clk = 1'bx;
    logic model_pd  = 1'bz;
    real  vdd       = 0.0;
    real  vss       = 0.0;
    real  vcm       = V_CM;
    real  outp;
    real  outn;
    wire  model_ready;

    riegel_model model (
        .VDD   (vdd),
        .VSS   (vss),
        .INP   (vcm),
        .INN   (vcm),
        .OUTP  (outp),
        .OUTN  (outn),
        .VCM   (vcm),
        .CLK   (model_clk),
        .PD    (model_pd),
        .READY (model_ready)
    );

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    // An output is judged from the first reset on, at every clock edge and at
    // every reset. A case that makes the state unknown on purpose disarms the
    // checks until its next reset.
    int checks      = 0;
    int unknowns    = 0;
    bit seq_armed   = 1'b0;
    bit model_armed = 1'b0;

    task automatic inspect(input logic value, input string what);
        checks++;
        if (value !== 1'b0 && value !== 1'b1) begin
            unknowns++;
            $display("UNKNOWN at %0t: %s = %b", $realtime, what, value);
        end
    endtask

    always @(seq_clk) begin
        #SETTLE;
        if (seq_armed) begin
            inspect(hold,  "sequencer hold");
            inspect(ready, "sequencer ready");
        end
    end

    always @(seq_rst_n) begin
        if (seq_rst_n === 1'b0) seq_armed = 1'b1;
        #SETTLE;
        if (seq_armed) begin
            inspect(hold,  "sequencer hold at reset");
            inspect(ready, "sequencer ready at reset");
        end
    end

    // The model gates its sequencer's clock with PD, as the supply header
    // does, so its sequencer is judged from the first edge at which its
    // reset acts, and its READY pin from the first PD high on.
    bit  model_seq_armed = 1'b0;
    wire model_seq_clk   = model.sequencer.clk;
    wire model_seq_rst_n = model.sequencer.rst_n;

    task automatic inspect_model(input string when);
        if (model_armed) inspect(model_ready, {"model READY", when});
        if (model_seq_armed) begin
            inspect(model.sequencer.hold,  {"model sequencer hold", when});
            inspect(model.sequencer.ready, {"model sequencer ready", when});
        end
    endtask

    always @(posedge model_seq_clk or negedge model_seq_rst_n) begin
        if (model_armed && model_seq_rst_n === 1'b0) model_seq_armed = 1'b1;
    end

    always @(model_clk) begin
        #SETTLE;
        inspect_model("");
    end

    always @(model_pd) begin
        #SETTLE;
        inspect_model(" at PD");
    end

    // ------------------------------------------------------------------------
    // Sequencer stimulus
    // ------------------------------------------------------------------------
    bit seq_clock_on = 1'b0;

    always begin
        #(PERIOD / 2);
        if (seq_clock_on) seq_clk = (seq_clk === 1'b1) ? 1'b0 : 1'b1;
    end

    task automatic seq_periods(input int count);
        repeat (count) #PERIOD;
    endtask

    // Reset and release, each a quarter period after a clock edge, and the
    // whole sequence with four periods to spare.
    task automatic seq_wake;
        @(posedge seq_clk);
        #(PERIOD / 4);
        seq_rst_n = 1'b0;
        seq_periods(2);
        @(negedge seq_clk);
        #(PERIOD / 4);
        seq_rst_n = 1'b1;
        seq_periods(2 + dut.N_HOLD + dut.N_READY + 4);
    endtask

    task automatic seq_poison;
        seq_armed = 1'b0;
        force dut.sync  = 2'bxx;
        force dut.count = 'x;
        force dut.hold  = 1'bx;
        force dut.ready = 1'bx;
        #SETTLE;
        release dut.sync;
        release dut.count;
        release dut.hold;
        release dut.ready;
    endtask

    task automatic seq_cases;
        // power-up, clock and reset floating, state unknown
        #PERIOD;
        seq_clock_on = 1'b1;
        seq_periods(3);
        seq_wake;

        // clock floating, then unknown, after the sequence
        seq_clock_on = 1'b0;
        seq_clk      = 1'bz;
        seq_periods(3);
        seq_clk      = 1'bx;
        seq_periods(1);
        seq_clk      = 1'b0;
        seq_clock_on = 1'b1;
        seq_periods(3);

        // unknown reset level, then reset
        seq_armed = 1'b0;
        seq_rst_n = 1'bx;
        seq_periods(1);
        seq_wake;

        // floating reset, then reset
        seq_armed = 1'b0;
        seq_rst_n = 1'bz;
        seq_periods(1);
        seq_wake;

        // unknown state while running, then reset
        seq_poison;
        seq_periods(2);
        seq_wake;

        // unknown state during the hold count, then reset
        seq_rst_n = 1'b0;
        seq_periods(1);
        seq_rst_n = 1'b1;
        seq_periods(4);
        seq_poison;
        seq_periods(1);
        seq_wake;

        // 1 us reset with the clock floating
        seq_clock_on = 1'b0;
        seq_clk      = 1'bz;
        seq_periods(1);
        seq_rst_n = 1'b0;
        #1_000.0;
        seq_rst_n = 1'b1;
        seq_periods(2);
        seq_clk      = 1'b0;
        seq_clock_on = 1'b1;
        seq_periods(2 + dut.N_HOLD + dut.N_READY + 4);

        // release on an unknown clock level
        seq_rst_n = 1'b0;
        seq_periods(1);
        @(negedge seq_clk);
        seq_clock_on = 1'b0;
        #(PERIOD / 4);
        seq_clk   = 1'bx;
        seq_rst_n = 1'b1;
        #(PERIOD / 4);
        seq_clk      = 1'b0;
        seq_clock_on = 1'b1;
        seq_periods(2 + dut.N_HOLD + dut.N_READY + 4);
    endtask

    // ------------------------------------------------------------------------
    // Model stimulus
    // ------------------------------------------------------------------------
    bit model_clock_on = 1'b0;

    always begin
        #(PERIOD / 2);
        if (model_clock_on) model_clk = (model_clk === 1'b1) ? 1'b0 : 1'b1;
    end

    // The checks are armed ahead of PD, so that the sequencer's reset edge
    // in the same time step finds them armed.
    task automatic model_power_down;
        model_armed = 1'b1;
        model_pd    = 1'b1;
    endtask

    task automatic model_wake(input realtime pd_high);
        @(posedge model_clk);
        #(PERIOD / 4);
        model_power_down;
        #pd_high;
        model_pd = 1'b0;
        #ACTIVE;
    endtask

    task automatic model_disarm;
        model_armed     = 1'b0;
        model_seq_armed = 1'b0;
    endtask

    task automatic model_poison;
        model_disarm;
        force model.sequencer.sync  = 2'bxx;
        force model.sequencer.count = 'x;
        force model.sequencer.hold  = 1'bx;
        force model.sequencer.ready = 1'bx;
        #SETTLE;
        release model.sequencer.sync;
        release model.sequencer.count;
        release model.sequencer.hold;
        release model.sequencer.ready;
    endtask

    task automatic model_cases;
        int step;

        // power-up with PD floating, then high, supply ramp, clock unknown
        #1_000.0;
        model_power_down;
        for (step = 1; step <= 10; step++) begin
            #1_000.0;
            vdd = V_DD * step / 10.0;
        end
        #10_000.0;
        model_clk      = 1'b0;
        model_clock_on = 1'b1;
        #1_000_000.0;
        model_pd = 1'b0;
        #ACTIVE;

        // PD pulses
        model_wake(1_000.0);
        model_wake(20_000.0);

        // clock floating, then unknown, while READY is high
        @(negedge model_clk);
        model_clock_on = 1'b0;
        model_clk      = 1'bz;
        #(3 * PERIOD);
        model_clk      = 1'bx;
        #PERIOD;
        model_clk      = 1'b0;
        model_clock_on = 1'b1;
        #(3 * PERIOD);

        // unknown state while running, then power-down
        model_poison;
        #(2 * PERIOD);
        model_wake(100_000.0);

        // PD floating, then power-down
        model_disarm;
        model_pd = 1'bz;
        #PERIOD;
        model_wake(100_000.0);

        // PD unknown, then power-down
        model_disarm;
        model_pd = 1'bx;
        #PERIOD;
        model_wake(100_000.0);
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    initial begin
        $timeformat(-9, 0, " ns", 0);
        fork
            seq_cases;
            model_cases;
        join
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

    initial begin
        #LIMIT;
        $fatal(1, "watchdog: the reset test did not finish within %0t", LIMIT);
    end

endmodule
