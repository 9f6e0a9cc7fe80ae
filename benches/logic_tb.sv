// ----------------------------------------------------------------------------
// logic_tb.sv : self-checking sequencer bench around the model
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module logic_tb;

    localparam realtime PERIOD    = 100_000.0;     // 10 kHz chopper
    localparam realtime SETTLE    = 1.0;
    localparam realtime EXACT     = 0.001;         // clock-edge coincidence
    localparam realtime ACTIVE    = 4_000_000.0;   // wake-up and settle, twice the 2 ms limit
    localparam realtime LIMIT     = 60_000_000.0;  // watchdog, simulated time
    localparam real     V_DD      = 1.2;
    localparam real     V_CM      = 0.45;
    localparam real     BAND      = 1.0e-3;        // READY band about the settled output
    localparam real     DRIFT     = 0.1e-3;        // spread that counts as settled
    localparam int      N_SETTLED = 5;             // last periods of the settled value
    localparam int      N_SYNC    = 2;

    // ------------------------------------------------------------------------
    // Bench pins
    // ------------------------------------------------------------------------
    logic clk = 1'b0;
    logic pd  = 1'b1;
    real  vin = 0.0;
    real  vdd = V_DD;
    real  vss = 0.0;
    real  vcm = V_CM;
    real  source_p;
    real  source_n;
    real  inp;
    real  inn;
    real  outp;
    real  outn;
    wire  ready;

    always #(PERIOD / 2) clk = ~clk;

    always @(vin) begin
        source_p = V_CM + vin / 2.0;
        source_n = V_CM - vin / 2.0;
    end

    // The model's noise is off, as the transistor transients' devices are
    // silent, so that a period average is the settled output to well under
    // the 1 mV band.
    riegel_model #(
        .NOISE_WHITE (0.0)
    ) dut (
        .VDD   (vdd),
        .VSS   (vss),
        .INP   (inp),
        .INN   (inn),
        .OUTP  (outp),
        .OUTN  (outn),
        .VCM   (vcm),
        .CLK   (clk),
        .PD    (pd),
        .READY (ready)
    );

    electrode electrodes (
        .SP       (source_p),
        .SN       (source_n),
        .CHARGE_P (dut.input_charge_p),
        .CHARGE_N (dut.input_charge_n),
        .INP      (inp),
        .INN      (inn)
    );

    // ------------------------------------------------------------------------
    // Sequencer inside the model
    // ------------------------------------------------------------------------
    wire seq_clk   = dut.sequencer.clk;
    wire seq_rst_n = dut.sequencer.rst_n;
    wire seq_sync  = dut.sequencer.sync[1];
    wire seq_hold  = dut.sequencer.hold;
    int  n_hold;
    int  n_ready;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    int checks   = 0;
    int failures = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t: %s (pd=%b hold=%b ready=%b)", $realtime, what, pd, seq_hold, ready);
        end
    endtask

    function automatic bit same_time(input realtime a, input realtime b);
        return (a - b < EXACT) && (b - a < EXACT);
    endfunction

    function automatic bit known(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    // No unknown on READY from the start, nor on HOLD once the sequencer
    // has been reset. The model gates the sequencer's clock with PD as the
    // supply header does, so the first reset acts at the first clock edge
    // after PD falls, or at once where rst_n falls from a known high.
    bit reset_seen = 1'b0;

    always @(posedge seq_clk or negedge seq_rst_n) begin
        if (seq_rst_n === 1'b0) reset_seen = 1'b1;
    end

    always @(clk) begin
        #SETTLE;
        check(known(ready), "READY known at clock edge");
        if (reset_seen) check(known(seq_hold), "HOLD known at clock edge");
        if (pd === 1'b1) check(ready === 1'b0, "READY low in power-down");
    end

    always @(ready) begin
        if (!known(ready)) check(1'b0, "READY known at each change");
    end

    // HOLD and READY counts, from the synchroniser's release
    realtime t_release;
    realtime t_sync;
    realtime t_hold_fall;
    bit      sync_seen = 1'b0;
    bit      hold_seen = 1'b0;

    always @(posedge seq_rst_n) t_release = $realtime;

    always @(posedge seq_sync) begin
        t_sync    = $realtime;
        sync_seen = 1'b1;
        hold_seen = 1'b0;
        check(t_sync - t_release >  (N_SYNC - 1) * PERIOD &&
              t_sync - t_release <= N_SYNC * PERIOD + EXACT,
              "synchroniser releases on the second clock edge");
    end

    always @(negedge seq_hold) begin
        t_hold_fall = $realtime;
        hold_seen   = sync_seen;
        check(sync_seen && same_time($realtime - t_sync, n_hold * PERIOD),
              "HOLD falls N_HOLD periods after the synchroniser releases");
    end

    always @(posedge seq_hold) begin
        sync_seen = 1'b0;
        hold_seen = 1'b0;
    end

    always @(posedge ready) begin
        if (ready === 1'b1) begin
            check(hold_seen && same_time($realtime - t_hold_fall, n_ready * PERIOD),
                  "READY rises N_READY periods after HOLD falls");
            check(seq_hold === 1'b0, "HOLD low while READY is high");
        end
    end

    // READY low within a period of PD rising
    always @(posedge pd) begin
        #PERIOD;
        check(ready === 1'b0, "READY low one period after PD rises");
    end

    // ------------------------------------------------------------------------
    // Period-averaged differential output
    // ------------------------------------------------------------------------
    // The model's outputs hold between events, so the period integral is the
    // exact sum of each value times its duration.
    real     diff_last = 0.0;
    realtime t_last    = 0.0;
    real     area      = 0.0;
    bit      ready_in_period;
    bit      pd_in_period;
    real     averages[$];
    bit      readies[$];

    always @(outp or outn) begin
        area     += diff_last * ($realtime - t_last);
        diff_last = outp - outn;
        t_last    = $realtime;
    end

    always @(posedge ready) ready_in_period = 1'b1;
    always @(posedge pd)    pd_in_period    = 1'b1;

    // Only whole periods with PD low count, so the period in which PD rises
    // is left out even where READY was still high at its start.
    always @(posedge clk) begin
        area  += diff_last * ($realtime - t_last);
        t_last = $realtime;
        if (!pd_in_period && $realtime >= PERIOD) begin
            averages.push_back(area / PERIOD);
            readies.push_back(ready_in_period);
        end
        area            = 0.0;
        ready_in_period = ready === 1'b1;
        pd_in_period    = pd !== 1'b0;
    end

    // Judges the active time that ends now against its settled output.
    task automatic judge(input string label);
        real settled;
        real lowest;
        real highest;
        real worst;
        int  first;
        int  index;

        check(averages.size() > N_SETTLED, {label, ": active time holds whole periods"});
        if (averages.size() > N_SETTLED) begin
            first   = averages.size() - N_SETTLED;
            settled = 0.0;
            lowest  = averages[first];
            highest = averages[first];
            for (index = first; index < averages.size(); index++) begin
                settled += averages[index] / N_SETTLED;
                if (averages[index] < lowest)  lowest  = averages[index];
                if (averages[index] > highest) highest = averages[index];
            end
            check(highest - lowest <= DRIFT, {label, ": output settled at the end"});
            check(readies[readies.size() - 1], {label, ": READY high at the end"});
            worst = 0.0;
            for (index = 0; index < averages.size(); index++) begin
                if (readies[index]) begin
                    if (averages[index] - settled > worst) worst = averages[index] - settled;
                    if (settled - averages[index] > worst) worst = settled - averages[index];
                    check(averages[index] - settled <= BAND && settled - averages[index] <= BAND,
                          $sformatf("%s: READY high in period %0d with output %.4f mV from settled",
                                    label, index, (averages[index] - settled) * 1e3));
                end
            end
            $display("%s: settled at %.3f mV, spread %.4f mV, READY periods within %.4f mV, %0d periods",
                     label, settled * 1e3, (highest - lowest) * 1e3, worst * 1e3, averages.size());
        end
        averages.delete();
        readies.delete();
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // Each case starts with PD rising and its input applied, and is judged
    // at its end, before the next PD.
    task automatic power_down(input realtime duration, input real volts);
        pd  = 1'b1;
        vin = volts;
        #duration;
        pd  = 1'b0;
    endtask

    task automatic wake(input string label, input realtime duration, input real volts);
        power_down(duration, volts);
        #ACTIVE;
        judge(label);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        n_hold  = dut.sequencer.N_HOLD;
        n_ready = dut.sequencer.N_READY;
        $display("N_HOLD = %0d periods, N_READY = %0d periods", n_hold, n_ready);

        // power-up with PD high, off the clock edges
        #(PERIOD / 4);
        wake("power-up, 1 ms PD at +5 mV", 1_000_000.0,  5.0e-3);

        wake("1 us PD at +5 mV",           1_000.0,      5.0e-3);
        wake("20 us PD at -5 mV",          20_000.0,    -5.0e-3);
        wake("200 us PD at 0 mV",          200_000.0,    0.0);

        // 20 us PD in the third period of HOLD
        power_down(20_000.0, 5.0e-3);
        @(posedge seq_sync);
        repeat (3) @(posedge clk);
        #(PERIOD / 4);
        wake("20 us PD during HOLD at +5 mV", 20_000.0, 5.0e-3);

        // 1 us PD between HOLD falling and READY
        power_down(1_000.0, -5.0e-3);
        @(negedge seq_hold);
        #(PERIOD / 4);
        wake("1 us PD before READY at -5 mV", 1_000.0, -5.0e-3);

        wake("5 ms PD at -5 mV",           5_000_000.0, -5.0e-3);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #LIMIT;
        $fatal(1, "watchdog: the logic bench did not finish within %0t", LIMIT);
    end

endmodule
