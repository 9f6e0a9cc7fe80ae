// ----------------------------------------------------------------------------
// logic_benches.sv : bench endings for the tests of riegel.logic
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// summary of known counts
module case_summary;
    initial begin
        #10;
        $display("FAIL at 10 ns: a reported check");
        $display("checks = 7");
        $display("failures = 2");
        $finish;
    end
endmodule

// events run out before the summary
module case_silent;
    initial begin
        #10;
        $display("checks = 7");
    end
endmodule

// a fatal stop after the summary
module case_fatal;
    initial begin
        #10;
        $display("checks = 7");
        $display("failures = 0");
        $fatal(1, "stopped");
    end
endmodule

// a count that is no whole number
module case_garbled;
    initial begin
        #10;
        $display("checks = 7");
        $display("failures = 2.5");
        $finish;
    end
endmodule

// a summary printed twice
module case_repeated;
    initial begin
        #10;
        $display("checks = 7");
        $display("failures = 0");
        $display("failures = 0");
        $finish;
    end
endmodule

// a summary with no check made
module case_unchecked;
    initial begin
        #10;
        $display("checks = 0");
        $display("failures = 0");
        $finish;
    end
endmodule
