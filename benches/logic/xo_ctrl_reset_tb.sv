`timescale 1ns / 1ps

// Reset test on the xo_ctrl netlist that benches/logic/synth.tcl makes with
// sky130_fd_sc_hd, simulated with the kit's functional cell models
module xo_ctrl_reset_tb;

    localparam real HALF_PERIOD_NS = 15258.789;
    localparam int RUN_EDGES = 20;

    logic EN;
    logic CLK;
    wire  READY;

    int unknown = 0;

    xo_model #(.HALF_PERIOD_NS(HALF_PERIOD_NS)) oscillator (.EN(EN), .CLK(CLK));
    xo_ctrl dut (.CLK(CLK), .EN(EN), .READY(READY));

    // the netlist's flip-flops start unknown, as they power up in any state
    initial begin
        EN = 1'bx;
        #1000;
        EN = 1'b0;
        #100.0e3;
        EN = 1'b1;
        repeat (RUN_EDGES) @(posedge CLK);
        #(HALF_PERIOD_NS / 2.0);

        unknown += $isunknown(READY);
`include "flops.svh"

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
