// Clock qualifier of the crystal oscillator. EN low clears every flip-flop at
// once, and a two-stage synchroniser releases the count on CLK. A 14-bit counter
// then raises READY on the 16384th rising edge of CLK after that release, and
// READY stays high until EN falls, which drops it at once. EN is the only reset,
// because the flip-flops power up in any state.

module xo_ctrl (
    input  logic CLK,
    input  logic EN,
    output logic READY
);

    logic [1:0]  sync;
    logic        run;
    logic [13:0] count;

    // reset synchroniser: asserted by EN at once, released on CLK
    always_ff @(posedge CLK or negedge EN)
        if (!EN)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};

    assign run = sync[1];

    // READY is the carry out of the count, which then stops
    always_ff @(posedge CLK or negedge run)
        if (!run)
            {READY, count} <= '0;
        else if (!READY)
            {READY, count} <= count + 1'b1;

endmodule
