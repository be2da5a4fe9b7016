`timescale 1ns / 1ps

// Self-checking testbench of the xo_ctrl RTL around the oscillator model
module xo_ctrl_tb;

    localparam int SYNC_EDGES = 2;
    localparam int COUNT = 16384;
    localparam int READY_EDGE = SYNC_EDGES + COUNT;
    localparam int HOLD_EDGES = 100;
    localparam real HALF_PERIOD_NS = 15258.789;
    localparam real RUNT_NS = 380.0;
    localparam real EN_LOW_NS = 100.0e3;
    localparam real TIMEOUT_NS = 4.0e9;

    logic EN;
    logic CLK;
    logic READY;

    int failures = 0;
    realtime last_rise_at = -1.0;
    realtime ready_fell_at = -1.0;
    int ready_rises = 0;
    bit powered = 1'b0;

    xo_model #(.HALF_PERIOD_NS(HALF_PERIOD_NS)) oscillator (.EN(EN), .CLK(CLK));
    xo_ctrl dut (.CLK(CLK), .EN(EN), .READY(READY));

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL at %.3f ns: %s", $realtime, what);
        end
    endtask

    function automatic bit all_clear();
        return dut.sync === '0 && dut.count === '0 && dut.READY === 1'b0;
    endfunction

    always @(posedge CLK)
        last_rise_at = $realtime;

    // READY may fall only with EN
    always @(negedge READY) begin
        ready_fell_at = $realtime;
        if (powered)
            check(EN !== 1'b1, "READY falls only with EN");
    end

    // READY may rise only on a rising edge of CLK with EN high
    always @(posedge READY)
        if (powered) begin
            ready_rises++;
            check(EN === 1'b1 && $realtime == last_rise_at, "READY rises at a rising edge of CLK");
        end

    // EN rises, and edges up to last_edge are checked against the count
    task automatic count_up(input string run, input int last_edge);
        int early_edge = 0;
        check(all_clear(), {run, ": every flip-flop is 0 before EN rises"});
        EN = 1'b1;

        for (int edge_number = 1; edge_number <= last_edge; edge_number++) begin
            @(posedge CLK);
            #1;
            if (edge_number < READY_EDGE - 1) begin
                if (READY !== 1'b0 && early_edge == 0) begin
                    early_edge = edge_number;
                    check(1'b0, $sformatf("%s: READY low on edge %0d", run, edge_number));
                end
            end else if (edge_number == READY_EDGE - 1) begin
                check(READY === 1'b0, $sformatf("%s: READY still low on edge %0d", run, edge_number));
            end else if (edge_number == READY_EDGE) begin
                check(READY === 1'b1, $sformatf("%s: READY high on edge %0d", run, edge_number));
            end else if (edge_number == last_edge) begin
                check(READY === 1'b1, $sformatf("%s: READY still high on edge %0d", run, edge_number));
            end
        end
    endtask

    // EN falls, READY must fall in the same time step and the count must clear
    task automatic disable_now(input string run);
        realtime en_fell_at;
        logic ready_before;
        ready_before = READY;
        en_fell_at = $realtime;
        EN = 1'b0;
        #1;
        check(READY === 1'b0, {run, ": READY low once EN is low"});
        if (ready_before !== 1'b0)
            check(ready_fell_at == en_fell_at, {run, ": READY falls in the time step of EN"});
        check(all_clear(), {run, ": EN low clears every flip-flop"});
        #(EN_LOW_NS);
        check(all_clear() && READY === 1'b0, {run, ": nothing moves while EN is low"});
    endtask

    initial begin
        realtime runt_ns;
        int rises_before;

        // power-up with the flip-flops in a bad state, READY high, no clock.
        // EN falls from x after time zero, because a reset edge never fires
        // on a signal that starts at 0.
        EN = 1'bx;
        force dut.sync = 2'b11;
        force dut.count = '1;
        force dut.READY = 1'b1;
        #10;
        release dut.sync;
        release dut.count;
        release dut.READY;
        powered = 1'b1;
        #1000;

        disable_now("power-on reset");
        count_up("power-up", READY_EDGE + HOLD_EDGES);

        // EN pulse halfway through a low phase, away from any edge
        @(negedge CLK);
        #(HALF_PERIOD_NS / 2.0);
        disable_now("EN pulse");
        count_up("after the EN pulse", READY_EDGE + HOLD_EDGES);

        // EN falls just after a rising edge with READY high
        @(posedge CLK);
        #(RUNT_NS);
        runt_ns = $realtime - last_rise_at;
        disable_now("runt with READY high");
        check(CLK === 1'b0 && runt_ns < HALF_PERIOD_NS / 10.0, "the model leaves a runt pulse on CLK");
        count_up("after the runt with READY high", READY_EDGE - 1);

        // EN falls just after the edge before READY is due
        rises_before = ready_rises;
        #(RUNT_NS - 1.0);
        runt_ns = $realtime - last_rise_at;
        disable_now("runt before READY");
        check(ready_rises == rises_before, "the runt before READY leaves READY low throughout");
        check(CLK === 1'b0 && runt_ns < HALF_PERIOD_NS / 10.0, "the model leaves a runt pulse on CLK");
        count_up("after the runt before READY", READY_EDGE + HOLD_EDGES);

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(TIMEOUT_NS);
        check(1'b0, "the bench ends before its time limit");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
