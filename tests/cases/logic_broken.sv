// ----------------------------------------------------------------------------
// logic_broken.sv : a bench that iverilog cannot compile
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module case_broken;
    initial begin
        $display("failures = 0")
        $finish;
    end
endmodule
