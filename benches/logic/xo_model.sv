`timescale 1ns / 1ps

// Behavioural oscillator for the logic bench
module xo_model #(
    parameter real HALF_PERIOD_NS = 15258.789,
    parameter real STARTUP_NS = 2.0e6,
    parameter real FIRST_HIGH = 0.73
) (
    input  logic EN,
    output logic CLK
);

    initial CLK = 1'b0;

    // the first high phase after start-up is short (73% of a half period at ss_0C)
    always @(posedge EN) begin : oscillation
        #(STARTUP_NS);
        CLK = 1'b1;
        #(FIRST_HIGH * HALF_PERIOD_NS);
        forever begin
            CLK = 1'b0;
            #(HALF_PERIOD_NS);
            CLK = 1'b1;
            #(HALF_PERIOD_NS);
        end
    end

    // EN stops the oscillator at once, so a high phase in progress ends as a runt
    always @(negedge EN) begin
        disable oscillation;
        CLK = 1'b0;
    end

endmodule
