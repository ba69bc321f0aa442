// Sequencer testbench

`timescale 1ns / 1ps

module seq_tb;

    localparam time CLK_HALF = 2500ns;
    localparam int CHOP_OFF_TICKS = 8;
    localparam int RRL_OFF_TICKS = 8;
    localparam int LOOP_ON_TICKS = 24;

    // The strobe is raised while tick is low. Two synchroniser flops and the edge
    // detector take it on the second tick edge, and the state moves on the third.
    localparam int START_TICKS = 3;

    // Longer than a whole sequence with its start, so that any sequence started by
    // mistake is seen
    localparam int QUIET_TICKS = 50;

    localparam logic [2:0] NORMAL = 3'b011;
    localparam logic [2:0] CHOP_OFF = 3'b100;
    localparam logic [2:0] RRL_OFF = 3'b101;
    localparam logic [2:0] LOOP_ON = 3'b111;

    real vdd = 1.8;
    real inp = 0.9;
    real inn = 0.9;
    real ibias = 5e-6;
    real outp, outn, atest, idd;

    // pd and rst_n are asserted just after time 0, because an edge at time 0 can come
    // before the flops' processes wait for it.
    logic clk = 1'b0;
    logic pd = 1'b0;
    logic rst_n = 1'b1;
    logic tm_strobe = 1'b0;
    logic tick, chop_en, rrl_en, atest_en;
    logic [2:0] enables;

    int failures = 0;
    int checks = 0;
    int case_failures;

    espalto_model model (
        .vdd(vdd), .inp(inp), .inn(inn), .ibias(ibias),
        .clk(clk), .pd(pd), .chop_en(chop_en), .rrl_en(rrl_en), .atest_en(atest_en),
        .outp(outp), .outn(outn), .atest(atest), .idd(idd), .tick(tick)
    );

    espalto_seq dut (
        .tick(tick), .pd(pd), .rst_n(rst_n), .tm_strobe(tm_strobe),
        .chop_en(chop_en), .rrl_en(rrl_en), .atest_en(atest_en)
    );

    assign enables = {atest_en, rrl_en, chop_en};

    always #(CLK_HALF) clk = ~clk;

    // count tick edges for the power-down checks
    int tick_edges = 0;
    always @(posedge tick) tick_edges++;

    function automatic string state_name(logic [2:0] state);
        case (state)
            NORMAL: return "normal";
            CHOP_OFF: return "chopping off";
            RRL_OFF: return "ripple loop off";
            LOOP_ON: return "loop on";
            default: return $sformatf("unknown %b", state);
        endcase
    endfunction

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            case_failures++;
            $display("FAIL at %t: %s", $realtime, what);
        end
    endtask

    task automatic expect_state(input logic [2:0] expected, input string where);
        check(enables === expected, $sformatf("%s: %s (atest_en rrl_en chop_en %b), expected %s",
            where, state_name(enables), enables, state_name(expected)));
    endtask

    task automatic begin_case(input string name);
        case_failures = 0;
        $display("seq_tb: %s", name);
    endtask

    task automatic end_case();
        if (case_failures == 0)
            $display("seq_tb:   passed");
        else
            $display("seq_tb:   %0d failed checks", case_failures);
    endtask

    // wait for tick edges
    // Outputs move on the rising edge, so every sample is taken on the falling one.
    task automatic wait_ticks(input int count);
        repeat (count) @(negedge tick);
    endtask

    // hold normal for a number of ticks
    task automatic expect_quiet(input int count, input string where);
        repeat (count) begin
            @(negedge tick);
            expect_state(NORMAL, where);
        end
    endtask

    // raise the strobe while tick is low
    int strobe_edges;

    task automatic raise_strobe();
        @(negedge tick);
        tm_strobe = 1'b1;
        strobe_edges = tick_edges;
    endtask

    task automatic pulse_strobe(input int high_ticks);
        raise_strobe();
        wait_ticks(high_ticks);
        tm_strobe = 1'b0;
    endtask

    // strobe again without moving the start reference
    task automatic extra_strobe(input int high_ticks);
        @(negedge tick);
        tm_strobe = 1'b1;
        wait_ticks(high_ticks);
        tm_strobe = 1'b0;
    endtask

    // wait for the sequence to start
    task automatic expect_start();
        int count = 0;
        while (enables === NORMAL && count < START_TICKS + 4) begin
            @(negedge tick);
            count++;
        end
        check(tick_edges - strobe_edges == START_TICKS,
            $sformatf("sequence started %0d ticks after the strobe, expected %0d",
            tick_edges - strobe_edges, START_TICKS));
    endtask

    // measure one state
    // Called on the first falling tick edge inside the state. Returns on the first
    // falling edge after it, with the state counted in ticks.
    task automatic measure_state(input logic [2:0] expected, input int length);
        int count = 1;
        expect_state(expected, "state entered");
        forever begin
            @(negedge tick);
            if (enables !== expected) break;
            count++;
            if (count == length + 1)
                check(1'b0, $sformatf("%s outlasts its %0d ticks", state_name(expected), length));
            if (count > length + 2 * LOOP_ON_TICKS) begin
                check(1'b0, $sformatf("%s never ends", state_name(expected)));
                break;
            end
        end
        check(count == length, $sformatf("%s lasted %0d ticks, expected %0d",
            state_name(expected), count, length));
    endtask

    // run a whole sequence from its strobe
    task automatic expect_sequence();
        expect_start();
        measure_state(CHOP_OFF, CHOP_OFF_TICKS);
        measure_state(RRL_OFF, RRL_OFF_TICKS);
        measure_state(LOOP_ON, LOOP_ON_TICKS);
        expect_state(NORMAL, "after the sequence");
    endtask

    // wait inside a sequence until a state has run some ticks
    task automatic enter_state(input logic [2:0] state, input int ticks_inside);
        int count = 0;
        while (enables !== state && count < START_TICKS + CHOP_OFF_TICKS + RRL_OFF_TICKS + 4) begin
            @(negedge tick);
            count++;
        end
        check(enables === state, $sformatf("%s never reached", state_name(state)));
        wait_ticks(ticks_inside);
        expect_state(state, "inside the sequence");
    endtask

    // stay in power-down with clk running
    task automatic hold_power_down(input time length, input string where);
        int edges_before = tick_edges;
        repeat (int'(length / 100ns)) begin
            #100ns;
            expect_state(NORMAL, where);
        end
        check(tick_edges == edges_before, $sformatf("%0d tick edges in power-down, expected none",
            tick_edges - edges_before));
    endtask

    // wake at a falling clk edge
    task automatic wake();
        @(negedge clk);
        pd = 1'b0;
    endtask

    // stop a stuck run
    initial begin
        #50ms;
        check(1'b0, "the bench ran out of time");
        $display("failures = %0d", failures);
        $finish;
    end

    logic [2:0] states [3] = '{CHOP_OFF, RRL_OFF, LOOP_ON};

    initial begin
        $timeformat(-6, 3, " us", 0);
        $display("seq_tb: clk %0d ns, states of %0d, %0d and %0d ticks", 2 * CLK_HALF,
            CHOP_OFF_TICKS, RRL_OFF_TICKS, LOOP_ON_TICKS);

        // reset and power-down at start
        begin_case("reset and power-down at start");
        #1ns;
        pd = 1'b1;
        rst_n = 1'b0;
        #10ns;
        expect_state(NORMAL, "rst_n and pd asserted");
        #20us;
        rst_n = 1'b1;
        hold_power_down(20us, "pd asserted");
        wake();
        expect_quiet(10, "after wake");
        end_case();

        // short strobe
        begin_case("strobe of two ticks");
        pulse_strobe(2);
        expect_sequence();
        expect_quiet(QUIET_TICKS, "after the sequence");
        end_case();

        // strobe held through the sequence
        begin_case("strobe held high through the sequence and after it");
        raise_strobe();
        expect_sequence();
        expect_quiet(QUIET_TICKS, "strobe still high");
        tm_strobe = 1'b0;
        expect_quiet(5, "strobe low");
        end_case();

        // strobe during a running sequence
        begin_case("strobes during a running sequence are ignored");
        pulse_strobe(2);
        fork
            expect_sequence();
            begin
                wait (enables === CHOP_OFF);
                extra_strobe(2);
                wait (enables === RRL_OFF);
                extra_strobe(3);
                wait (enables === LOOP_ON);
                extra_strobe(2);
                wait_ticks(LOOP_ON_TICKS - 10);
                extra_strobe(2);
            end
        join
        expect_quiet(QUIET_TICKS, "after the sequence");
        end_case();

        // strobe in power-down
        begin_case("strobe in power-down is ignored");
        @(negedge tick);
        #700ns pd = 1'b1;
        #1us tm_strobe = 1'b1;
        hold_power_down(10us, "strobe high in power-down");
        tm_strobe = 1'b0;
        hold_power_down(10us, "strobe low in power-down");
        wake();
        expect_quiet(QUIET_TICKS, "after wake");
        end_case();

        // strobe held high across a wake
        begin_case("strobe held high across a wake is ignored");
        @(negedge tick);
        pd = 1'b1;
        #2us tm_strobe = 1'b1;
        hold_power_down(20us, "strobe high in power-down");
        wake();
        expect_quiet(QUIET_TICKS, "strobe held high after wake");
        @(negedge tick);
        tm_strobe = 1'b0;
        wait_ticks(4);
        raise_strobe();
        expect_sequence();
        tm_strobe = 1'b0;
        expect_quiet(10, "after the sequence");
        end_case();

        // power-down inside each state
        foreach (states[i]) begin
            begin_case($sformatf("pd asserted in %s", state_name(states[i])));
            pulse_strobe(2);
            enter_state(states[i], 3);

            // assert pd while tick is high
            #3700ns pd = 1'b1;
            #10ns expect_state(NORMAL, "just after pd rose");
            hold_power_down(20us, "pd asserted");
            wake();
            expect_quiet(QUIET_TICKS, "after wake");
            pulse_strobe(2);
            expect_sequence();
            expect_quiet(5, "after the sequence");
            end_case();
        end

        // reset inside each state
        foreach (states[i]) begin
            begin_case($sformatf("rst_n asserted in %s", state_name(states[i])));
            pulse_strobe(2);
            enter_state(states[i], 2);

            // assert rst_n while tick is low
            #900ns rst_n = 1'b0;
            #10ns expect_state(NORMAL, "just after rst_n fell");
            expect_quiet(3, "rst_n asserted, tick running");
            @(negedge tick);
            rst_n = 1'b1;
            expect_quiet(QUIET_TICKS, "after reset");
            pulse_strobe(2);
            expect_sequence();
            expect_quiet(5, "after the sequence");
            end_case();
        end

        $display("seq_tb: %0d checks, ended at %t", checks, $realtime);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
