//------------------------------------------------------------------------------
// gain_ctl_tb.sv       self-checking testbench of gain_ctl
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module gain_ctl_tb;

    localparam real PERIOD  = 10000.0;   // 100 kHz
    localparam int  TAKE    = 4;         // clocks from a pin write to the request
    localparam int  TIMEOUT = 2000;      // clocks from the request to a time-out
    localparam int  CROSS   = 3;         // clocks from a ZC edge to the update
    localparam int  FIRST   = 7;         // clocks from RST_N rising to the first update
    localparam int  SKEW    = 1000;      // ns between the two pin groups of a write
    localparam int  RANDOM_CLOCKS = 150000;
    localparam int  SEED    = 7;

    logic       CLK   = 1'b0;
    logic       RST_N = 1'b0;
    logic       ZC    = 1'b0;
    logic       PRE20 = 1'b0;
    logic [2:0] G     = 3'b000;
    wire        PRE20A;
    wire  [2:0] GA;
    wire  [3:0] outputs = {PRE20A, GA};

    gain_ctl dut (
        .CLK    (CLK),
        .RST_N  (RST_N),
        .ZC     (ZC),
        .PRE20  (PRE20),
        .G      (G),
        .PRE20A (PRE20A),
        .GA     (GA)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    int failures = 0;
    int checks   = 0;

    task automatic check(input bit good, input string what);
        checks++;
        if (!good) begin
            failures++;
            if (failures <= 30)
                $display("FAIL at %t: %s (outputs %b)", $realtime, what, outputs);
        end
    endtask

    // ---- reference model ----------------------------------------------------
    // The model keeps the pin words and ZC levels seen one, two and three clock
    // edges ago, starting from what the synchroniser holds at reset, and the
    // edge at which the time-out count last stood at zero.
    logic [3:0] word_1, word_2, word_3;
    logic       zc_1, zc_2, zc_3;
    logic [3:0] model_request;
    logic [3:0] model_applied;
    logic       model_armed;
    int         model_release;
    int         model_edge;
    int         model_quiet;

    function automatic void model_reset();
        word_1        = 4'b0000;
        word_2        = 4'b1111;
        word_3        = 4'b0000;
        zc_1          = 1'b0;
        zc_2          = 1'b0;
        zc_3          = 1'b0;
        model_request = 4'b0000;
        model_applied = 4'b0000;
        model_armed   = 1'b0;
        model_release = 0;
        model_edge    = 0;
        model_quiet   = 0;
    endfunction

    function automatic void model_clock();
        logic take, pending, crossing, timed_out, apply;
        int   edge_number;

        edge_number = model_edge + 1;
        take        = (word_2 == word_3);
        pending     = (model_request != model_applied);
        crossing    = model_armed && (zc_2 != zc_3);
        timed_out   = (edge_number - model_quiet == TIMEOUT);
        apply       = pending && (!model_armed || crossing || timed_out);

        if (!pending || apply)
            model_quiet = edge_number;
        if (apply || (take && word_2 == model_applied))
            model_armed = 1'b1;
        if (apply)
            model_applied = model_request;
        if (take)
            model_request = word_2;

        word_3     = word_2;
        word_2     = word_1;
        word_1     = {PRE20, G};
        zc_3       = zc_2;
        zc_2       = zc_1;
        zc_1       = ZC;
        model_edge = edge_number;
    endfunction

    initial model_reset();

    always @(negedge RST_N) model_reset();

    always @(posedge CLK)
        if (!RST_N)                model_reset();
        else if (model_release < 2) model_release++;
        else                       model_clock();

    // ---- comparison ---------------------------------------------------------
    // Outputs are compared with the model at every falling clock edge, and 1 ns
    // after RST_N falls, since reset must act without a clock.
    logic [15:0] allowed;       // words that a write has completed since reset
    bit          random_phase = 1'b0;

    always @(negedge CLK)
        check(outputs === model_applied,
              $sformatf("outputs differ from the model's %b", model_applied));

    always @(negedge RST_N) begin
        #1;
        check(outputs === 4'b0000, "outputs not cleared by RST_N");
    end

    always @(negedge CLK)
        if (random_phase && !$isunknown(outputs))
            check(allowed[outputs], "applied code was never written whole");

    // ---- stimulus helpers ---------------------------------------------------
    task automatic edges(input int count);
        repeat (count) @(posedge CLK);
    endtask

    // PRE20 and G change SKEW apart, in either order.
    task automatic write(input logic [3:0] word, input int skew = SKEW,
                         input bit pre20_first = 1'b1);
        if (pre20_first) begin
            PRE20 = word[3];
            #(skew) G = word[2:0];
        end else begin
            G = word[2:0];
            #(skew) PRE20 = word[3];
        end
    endtask

    // Counts rising edges from the call and checks that the outputs hold the
    // old word until the given edge and the new word from it on.
    task automatic expect_update(input logic [3:0] old_word, input logic [3:0] new_word,
                                 input int at_edge, input string what);
        for (int count = 1; count <= at_edge; count++) begin
            @(posedge CLK);
            #100;
            if (count < at_edge)
                check(outputs === old_word,
                      $sformatf("%s: changed before edge %0d", what, at_edge));
            else
                check(outputs === new_word,
                      $sformatf("%s: %b not applied at edge %0d", what, new_word, at_edge));
        end
    endtask

    // Lands the caller the given time after the next rising edge.
    task automatic after_edge(input real delay);
        @(posedge CLK);
        #(delay);
    endtask

    task automatic release_reset();
        after_edge(PERIOD / 2);
        RST_N = 1'b1;
    endtask

    task automatic assert_reset();
        after_edge(PERIOD / 3);
        RST_N = 1'b0;
    endtask

    // ---- directed cases -----------------------------------------------------
    task automatic first_request_cases();
        // first request after reset, ZC still low
        PRE20 = 1'b1;
        G     = 3'b111;
        edges(3);
        release_reset();
        expect_update(4'b0000, 4'b1111, FIRST, "first request, ZC low");

        // first request after reset, ZC high throughout
        assert_reset();
        PRE20 = 1'b1;
        G     = 3'b010;
        ZC    = 1'b1;
        edges(3);
        release_reset();
        expect_update(4'b0000, 4'b1010, FIRST, "first request, ZC high");

        // ZC high at release is no crossing for the next request
        assert_reset();
        write(4'b0000);
        edges(3);
        release_reset();
        edges(3);
        #3000;
        write(4'b1100);
        expect_update(4'b0000, 4'b1100, TAKE + TIMEOUT, "ZC high at release");
    endtask

    task automatic crossing_cases();
        // falling and rising crossings
        after_edge(3000);
        write(4'b0011);
        edges(10);
        after_edge(2000);
        ZC = 1'b0;
        expect_update(4'b1100, 4'b0011, CROSS, "falling crossing");

        after_edge(3000);
        write(4'b0110, SKEW, 1'b0);
        edges(10);
        after_edge(2000);
        ZC = 1'b1;
        expect_update(4'b0011, 4'b0110, CROSS, "rising crossing");

        // a crossing with nothing pending is not kept
        after_edge(2000);
        ZC = 1'b0;
        edges(10);
        after_edge(3000);
        write(4'b1001);
        expect_update(4'b0110, 4'b1001, TAKE + TIMEOUT, "crossing before the request");
    endtask

    task automatic timer_cases();
        // exact time-out, then a request taken on the time-out's own edge
        after_edge(3000);
        write(4'b0101);
        fork
            expect_update(4'b1001, 4'b0101, TAKE + TIMEOUT, "time-out");
            begin
                edges(TIMEOUT);
                #3000;
                write(4'b1110);
            end
        join
        expect_update(4'b0101, 4'b1110, TIMEOUT, "request on the time-out edge");

        // a replaced request keeps the first one's time-out
        after_edge(3000);
        write(4'b0001);
        fork
            expect_update(4'b1110, 4'b1011, TAKE + TIMEOUT, "replaced request");
            begin
                edges(1000);
                #3000;
                write(4'b1011, SKEW, 1'b0);
            end
        join

        // a withdrawn request clears the timer
        after_edge(3000);
        write(4'b0111);
        edges(1500);
        #3000;
        write(4'b1011);
        edges(20);
        #3000;
        write(4'b0111);
        expect_update(4'b1011, 4'b0111, TAKE + TIMEOUT, "request after a withdrawn one");

        // a crossing clears the timer
        after_edge(3000);
        write(4'b1000);
        edges(1500);
        after_edge(2000);
        ZC = ~ZC;
        expect_update(4'b0111, 4'b1000, CROSS, "crossing after 1500 clocks");
        after_edge(3000);
        write(4'b0100);
        expect_update(4'b1000, 4'b0100, TAKE + TIMEOUT, "request after a crossing");
    endtask

    // A write whose two pin groups straddle a clock edge, from 1.45 us before it
    // to 1.45 us after it in 100 ns steps, in both orders. Every bit changes, so
    // a half-changed word differs from both whole ones.
    task automatic skew_sweep();
        logic [3:0] old_word, new_word;
        for (int order = 0; order < 2; order++)
            for (int step = 0; step < 30; step++) begin
                real offset;
                offset   = -1450.0 + 100.0 * step;
                old_word = outputs;
                new_word = ~old_word;
                after_edge(PERIOD + offset);
                write(new_word, SKEW, order == 0);
                for (int count = 0; count < 8; count++) begin
                    @(negedge CLK);
                    check(outputs === old_word || outputs === new_word,
                          $sformatf("mixed code %b at offset %0.0f ns", outputs, offset));
                end
                after_edge(2000);
                ZC = ~ZC;
                edges(CROSS);
                #100;
                check(outputs === new_word,
                      $sformatf("skewed write at offset %0.0f ns not applied", offset));
            end
    endtask

    task automatic reset_cases();
        // reset mid-run clears at once, and the next request is applied at once
        assert_reset();
        write(4'b1101);
        edges(2);
        release_reset();
        expect_update(4'b0000, 4'b1101, FIRST, "first request after a second reset");

        // a pin word equal to the reset code arms the logic
        assert_reset();
        write(4'b0000);
        edges(2);
        release_reset();
        edges(10);
        #3000;
        write(4'b0010);
        expect_update(4'b0000, 4'b0010, TAKE + TIMEOUT, "request after a reset-code start");
    endtask

    // ---- random stimulus ----------------------------------------------------
    // Writes change each pin at its own time within 1 us and come at least two
    // clocks apart. ZC toggles at random, with long quiet stretches that let
    // time-outs happen, and RST_N pulses now and then.
    int seed = SEED;

    function automatic int random_range(input int low, input int high);
        int unsigned draw;
        draw = $random(seed);
        return low + int'(draw % (high - low + 1));
    endfunction

    task automatic random_write(input logic [3:0] word);
        fork
            begin #(random_range(0, SKEW)); PRE20 = word[3]; end
            begin #(random_range(0, SKEW)); G[2]  = word[2]; end
            begin #(random_range(0, SKEW)); G[1]  = word[1]; end
            begin #(random_range(0, SKEW)); G[0]  = word[0]; end
        join
        allowed[word] = 1'b1;
    endtask

    task automatic random_run();
        int quiet = 0;
        int gap   = 0;
        allowed = '0;
        allowed[4'b0000] = 1'b1;
        allowed[{PRE20, G}] = 1'b1;
        random_phase = 1'b1;
        for (int clock = 0; clock < RANDOM_CLOCKS; clock++) begin
            after_edge(500 + random_range(0, 7000));
            gap++;
            if (quiet > 0)
                quiet--;
            else if (random_range(0, 999) == 0)
                quiet = 2100 + random_range(0, 200);
            else if (random_range(0, 39) == 0)
                ZC = ~ZC;
            if (gap >= 2 && random_range(0, 29) == 0) begin
                random_write(4'(random_range(0, 15)));
                gap = 0;
            end else if (random_range(0, 9999) == 0) begin
                RST_N = 1'b0;
                allowed = '0;
                allowed[4'b0000] = 1'b1;
                allowed[{PRE20, G}] = 1'b1;
                edges(random_range(0, 3));
                #(random_range(500, 8000));
                RST_N = 1'b1;
            end
        end
        random_phase = 1'b0;
    endtask

    // ---- sequence -----------------------------------------------------------
    initial begin
        $timeformat(-6, 2, " us", 12);
        first_request_cases();
        crossing_cases();
        timer_cases();
        skew_sweep();
        reset_cases();
        random_run();
        edges(2);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(PERIOD * (RANDOM_CLOCKS + 40000));
        $display("testbench did not reach its end");
        $fatal(1);
    end

endmodule
