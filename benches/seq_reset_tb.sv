// ----------------------------------------------------------------------------
// seq_reset_tb.sv : reset test of the sequencer and the model's READY
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module seq_reset_tb;

    localparam realtime PERIOD = 100_000.0;    // 10 kHz chopper
    localparam realtime SETTLE = 1.0;
    localparam realtime LIMIT  = 20_000_000.0; // watchdog, simulated time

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
    // Checks
    // ------------------------------------------------------------------------
    // An output is judged from the first reset on, at every clock edge and at
    // every reset. A case that makes the state unknown on purpose disarms the
    // checks until its next reset.
    int checks   = 0;
    int unknowns = 0;
    bit seq_armed = 1'b0;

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

    // Reset, release a quarter period after a falling edge, and the whole
    // sequence with four periods to spare.
    task automatic seq_wake;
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
    // Run
    // ------------------------------------------------------------------------
    initial begin
        $timeformat(-9, 0, " ns", 0);
        seq_cases;
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

    initial begin
        #LIMIT;
        $fatal(1, "watchdog: the reset test did not finish within %0t", LIMIT);
    end

endmodule
