//------------------------------------------------------------------------------
// gain_ctl_reset_tb.sv unknown inputs through reset of gain_ctl
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module gain_ctl_reset_tb;

    localparam real PERIOD  = 10000.0;   // 100 kHz
    localparam int  FIRST   = 7;         // clocks from RST_N rising to the first update
    localparam int  TIMEOUT = 2004;      // clocks from a pin write to a time-out update
    localparam int  TRIALS  = 12;
    localparam int  SEED    = 11;

    logic       clock_phase   = 1'b0;
    bit         clock_running = 1'b0;
    bit         clock_unknown = 1'b1;
    logic       CLK;
    logic       RST_N = 1'bx;
    logic       ZC    = 1'bx;
    logic       PRE20 = 1'bx;
    logic [2:0] G     = 3'bxxx;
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

    always #(PERIOD / 2) clock_phase = ~clock_phase;

    assign CLK = clock_unknown ? 1'bx : (clock_running ? clock_phase : 1'b0);

    int unknown_outputs = 0;
    int failures        = 0;
    int points          = 0;
    int seed            = SEED;

    function automatic int random_range(input int low, input int high);
        int unsigned draw;
        draw = $random(seed);
        return low + int'(draw % (high - low + 1));
    endfunction

    function automatic logic random_level();
        case (random_range(0, 2))
            0:       return 1'b0;
            1:       return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    // ---- checks -------------------------------------------------------------
    task automatic count_unknown(input string point);
        int bits = 0;
        points++;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if ($isunknown(outputs[bit_index]))
                bits++;
        unknown_outputs += bits;
        if (bits > 0)
            $display("UNKNOWN at %t, %s: outputs %b", $realtime, point, outputs);
    endtask

    task automatic expect_word(input logic [3:0] word, input string point);
        if (outputs !== word) begin
            failures++;
            $display("FAIL at %t, %s: outputs %b, expected %b", $realtime, point, outputs, word);
        end
    endtask

    task automatic edges(input int count);
        repeat (count) @(posedge clock_phase);
    endtask

    task automatic scramble_inputs();
        ZC    = random_level();
        PRE20 = random_level();
        G     = {random_level(), random_level(), random_level()};
    endtask

    // ---- one trial ----------------------------------------------------------
    // RST_N falls at a random time, and the inputs take 0, 1 and X mixtures that
    // change every 1.3 us, with the clock running, stopped or unknown. The
    // inputs settle to known levels a few clocks before RST_N rises half a clock
    // period from a rising edge.
    task automatic trial(input int number, input bit long_run);
        logic [3:0] word;
        logic [3:0] next_word;
        int         settle;

        RST_N = 1'b0;
        #1;
        count_unknown($sformatf("trial %0d, RST_N fallen", number));

        for (int step = 0; step < 20; step++) begin
            scramble_inputs();
            case (random_range(0, 2))
                0:       begin clock_unknown = 1'b1; clock_running = 1'b0; end
                1:       begin clock_unknown = 1'b0; clock_running = 1'b1; end
                default: begin clock_unknown = 1'b0; clock_running = 1'b0; end
            endcase
            #1300;
            if (step % 5 == 4)
                count_unknown($sformatf("trial %0d, in reset", number));
        end

        settle = random_range(1, 4);
        word   = 4'(random_range(0, 15));
        @(negedge clock_phase);
        clock_unknown = 1'b0;
        clock_running = 1'b1;
        ZC            = 1'(random_range(0, 1));
        {PRE20, G}    = word;
        edges(settle);
        @(negedge clock_phase);
        count_unknown($sformatf("trial %0d, before release", number));
        RST_N = 1'b1;
        #1;
        count_unknown($sformatf("trial %0d, at release", number));

        for (int count = 1; count <= 20; count++) begin
            @(posedge clock_phase);
            #100;
            if (count == 1 || count == 2 || count == 6 || count == 7 || count == 20)
                count_unknown($sformatf("trial %0d, %0d clocks after release", number, count));
            if (count == FIRST)
                expect_word(word, $sformatf("trial %0d, first request", number));
        end

        if (long_run) begin
            next_word = ~word;
            #3000;
            {PRE20, G} = next_word;
            edges(TIMEOUT);
            #100;
            count_unknown($sformatf("trial %0d, after a time-out", number));
            expect_word(next_word, $sformatf("trial %0d, time-out", number));
        end
    endtask

    // ---- sequence -----------------------------------------------------------
    initial begin
        $timeformat(-6, 2, " us", 12);
        #100;
        for (int number = 0; number < TRIALS; number++) begin
            trial(number, number % 4 == 3);
            #(random_range(100, 9000));
        end
        $display("points = %0d", points);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #(PERIOD * (TRIALS * 100 + 4 * TIMEOUT));
        $display("testbench did not reach its end");
        $fatal(1);
    end

endmodule
