// Sequencer reset test

`timescale 1ns / 1ps

module seq_reset_tb;

    localparam time CLK_HALF = 2500ns;

    logic clk = 1'b0;
    logic tick_stopped = 1'b0;
    logic pd = 1'b0;
    logic tm_strobe = 1'b0;
    logic rst_n = 1'b1;
    logic [2:0] running_outputs, stopped_outputs;

    int unknown_outputs = 0;

    // one sequencer on a running tick, one on a stopped tick
    // No flop has an initial value, so both start unknown.
    espalto_seq running (
        .tick(clk), .pd(pd), .rst_n(rst_n), .tm_strobe(tm_strobe),
        .chop_en(running_outputs[0]), .rrl_en(running_outputs[1]), .atest_en(running_outputs[2])
    );

    espalto_seq stopped (
        .tick(tick_stopped), .pd(pd), .rst_n(rst_n), .tm_strobe(tm_strobe),
        .chop_en(stopped_outputs[0]), .rrl_en(stopped_outputs[1]), .atest_en(stopped_outputs[2])
    );

    always #(CLK_HALF) clk = ~clk;

    function automatic int unknown_bits(input logic [2:0] outputs);
        int count = 0;
        foreach (outputs[i])
            if ($isunknown(outputs[i])) count++;
        return count;
    endfunction

    // count unknown outputs of both sequencers
    task automatic sample(input string where);
        int running_unknown = unknown_bits(running_outputs);
        int stopped_unknown = unknown_bits(stopped_outputs);
        if (running_unknown + stopped_unknown > 0)
            $display("seq_reset_tb: at %t, %s: tick running %b, tick stopped %b (atest_en rrl_en chop_en)",
                $realtime, where, running_outputs, stopped_outputs);
        unknown_outputs += running_unknown + stopped_unknown;
    endtask

    initial begin
        $timeformat(-6, 3, " us", 0);

        // confirm an unknown start
        #1us;
        $display("seq_reset_tb: before reset, %0d of 3 outputs unknown with tick running, %0d of 3 with tick stopped",
            unknown_bits(running_outputs), unknown_bits(stopped_outputs));
        if (unknown_bits(running_outputs) != 3 || unknown_bits(stopped_outputs) != 3)
            $fatal(1, "seq_reset_tb: outputs are known before reset, so the test cannot show what reset does");

        // assert reset between tick edges
        #1300ns rst_n = 1'b0;
        $display("seq_reset_tb: rst_n asserted at %t", $realtime);
        #10ns sample("just after rst_n fell");
        repeat (5) begin
            @(negedge clk);
            sample("rst_n low, tick low");
            @(posedge clk);
            #10ns sample("rst_n low, just after a tick edge");
        end

        // release reset and keep counting
        @(negedge clk);
        rst_n = 1'b1;
        $display("seq_reset_tb: rst_n released at %t", $realtime);
        repeat (20) begin
            @(posedge clk);
            #10ns sample("rst_n high, just after a tick edge");
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
