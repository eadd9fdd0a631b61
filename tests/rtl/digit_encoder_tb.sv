`timescale 1ns/1ps

// DIGIT encoder testbench

module digit_encoder_tb;

    localparam int MAX_CODE = 479;

    logic [31:0] q;
    logic [3:0]  cnt;
    logic        half;
    logic        ovf;
    logic [8:0]  code;
    logic        valid;

    int passed = 0;
    int failed = 0;
    int group_failed;
    int group_checks;
    int seed = 7;

    digit_encoder dut (.*);

    // Reference model. It finds runs by walking forward from their start
    // and settles the lap count through the number of elements passed.
    function automatic logic [9:0] reference(input logic [31:0] pattern, input int laps,
                                             input logic half_lap, input logic overflow);
        int runs = 0;
        int length = 0;
        int last = 0;
        int elements;
        int lap_count;
        int after_wrap;
        int before_wrap;
        logic consistent;

        for (int start = 0; start < 32; start++) begin
            if (pattern[start] && !pattern[(start + 31) % 32]) begin
                runs++;
                length = 0;
                while (length < 32 && pattern[(start + length) % 32])
                    length++;
                last = (start + length - 1) % 32;
            end
        end
        if (runs != 1 || length > 3 || overflow)
            return '0;

        // taps since the last tap 31 crossing, and taps left before the next one
        after_wrap  = (last + 1) % 32;
        before_wrap = 31 - last;

        elements   = 32 * (laps - 1) + after_wrap;
        consistent = ((elements + 16) / 32) % 2 == half_lap;
        lap_count  = laps;
        if (!consistent && after_wrap <= 8)
            lap_count = laps + 1;
        else if (!consistent && before_wrap >= 1 && before_wrap <= 8)
            lap_count = laps - 1;

        if (lap_count < 1 || lap_count > 15)
            return '0;
        return {1'b1, 9'(32 * (lap_count - 1) + after_wrap)};
    endfunction

    // Physical inputs for a pulse that passed a given number of elements.
    // The pulse enters at tap 31, which also clocks the counter once.
    function automatic logic [31:0] run_pattern(input int last, input int length);
        logic [31:0] pattern = '0;
        for (int k = 0; k < length; k++)
            pattern[(last - k + 32) % 32] = 1'b1;
        return pattern;
    endfunction

    function automatic int end_tap(input int elements);
        return (elements + 31) % 32;
    endfunction

    function automatic int lap_count_of(input int elements);
        return 1 + elements / 32;
    endfunction

    function automatic logic half_of(input int elements);
        return ((elements + 16) / 32) % 2;
    endfunction

    // Apply one vector and compare with the model and an optional fixed answer
    task automatic check(input string label, input logic [31:0] pattern, input int laps,
                         input logic half_lap, input logic overflow,
                         input int want_code = -1, input int want_valid = -1);
        logic [9:0] model;
        logic       bad;

        q    = pattern;
        cnt  = 4'(laps);
        half = half_lap;
        ovf  = overflow;
        #1;

        model = reference(pattern, laps % 16, half_lap, overflow);
        bad = {valid, code} !== model;
        if (want_valid >= 0 && valid !== 1'(want_valid))
            bad = 1'b1;
        if (want_code >= 0 && code !== 9'(want_code))
            bad = 1'b1;

        group_checks++;
        if (bad) begin
            failed++;
            group_failed++;
            if (failed <= 20)
                $display("FAIL %s: q=%h cnt=%0d half=%0d ovf=%0d -> code=%0d valid=%0d, model code=%0d valid=%0d, expected code=%0d valid=%0d",
                         label, pattern, cnt, half_lap, overflow, code, valid,
                         model[8:0], model[9], want_code, want_valid);
        end else begin
            passed++;
        end
    endtask

    task automatic begin_group();
        group_failed = 0;
        group_checks = 0;
    endtask

    task automatic end_group(input string name);
        $display("%-28s %5d checks, %0d failed", name, group_checks, group_failed);
    endtask

    initial begin
        logic [31:0] pattern;
        int last;
        int laps;

        // sweep every code with runs of one to three latches
        begin_group();
        for (int elements = 0; elements <= MAX_CODE; elements++)
            for (int length = 1; length <= 3; length++)
                check("sweep", run_pattern(end_tap(elements), length), lap_count_of(elements),
                      half_of(elements), 1'b0, elements, 1);
        end_group("code sweep");

        // settle a runt counted without a latch
        begin_group();
        for (int elements = 0; elements <= MAX_CODE; elements++) begin
            last = end_tap(elements);
            laps = lap_count_of(elements);
            if (last >= 23 && last <= 30 && laps < 15)
                for (int length = 1; length <= 3; length++)
                    check("runt counted", run_pattern(last, length), laps + 1,
                          half_of(elements), 1'b0, elements, 1);
        end
        end_group("runt counted, p 23 to 30");

        // settle a runt latched without a count
        begin_group();
        for (int elements = 0; elements <= MAX_CODE; elements++) begin
            last = end_tap(elements);
            laps = lap_count_of(elements);
            if (last == 31 || last <= 7)
                for (int length = 1; length <= 3; length++)
                    check("runt missed", run_pattern(last, length), laps - 1,
                          half_of(elements), 1'b0, elements, 1);
        end
        end_group("runt missed, p 31 to 7");

        // cover every counter state for every valid run
        begin_group();
        for (int last_tap = 0; last_tap < 32; last_tap++)
            for (int length = 1; length <= 3; length++)
                for (int laps_in = 0; laps_in < 16; laps_in++)
                    for (int state = 0; state < 4; state++)
                        check("all states", run_pattern(last_tap, length), laps_in,
                              state[0], state[1]);
        end_group("all counter states");

        // keep parity errors outside the window
        begin_group();
        for (int last_tap = 8; last_tap <= 22; last_tap++)
            for (laps = 1; laps < 16; laps++)
                check("no settling", run_pattern(last_tap, 2), laps,
                      !half_of(32 * (laps - 1) + last_tap + 1), 1'b0,
                      32 * (laps - 1) + last_tap + 1, 1);
        end_group("no settling, p 8 to 22");

        // reject count 0 and count 16
        begin_group();
        for (int last_tap = 8; last_tap <= 22; last_tap++) begin
            check("count 0", run_pattern(last_tap, 2), 0, 1'b0, 1'b0, 0, 0);
            check("count 0", run_pattern(last_tap, 2), 0, 1'b1, 1'b0, 0, 0);
        end
        for (int last_tap = 23; last_tap <= 30; last_tap++)
            check("settled to 0", run_pattern(last_tap, 2), 1, 1'b0, 1'b0, 0, 0);
        for (int last_tap = 0; last_tap <= 7; last_tap++)
            check("settled to 16", run_pattern(last_tap, 2), 15, 1'b1, 1'b0, 0, 0);
        check("settled to 16", run_pattern(31, 1), 15, 1'b1, 1'b0, 0, 0);
        end_group("count out of range");

        // reject overflow
        begin_group();
        for (int elements = 0; elements <= MAX_CODE; elements += 7)
            check("overflow", run_pattern(end_tap(elements), 2), lap_count_of(elements),
                  half_of(elements), 1'b1, 0, 0);
        end_group("overflow");

        // reject invalid patterns
        begin_group();
        check("all clear", '0, 3, 1'b0, 1'b0, 0, 0);
        check("all set", '1, 3, 1'b0, 1'b0, 0, 0);
        for (int last_tap = 0; last_tap < 32; last_tap++)
            for (int length = 4; length <= 6; length++)
                check("long run", run_pattern(last_tap, length), 3, 1'b0, 1'b0, 0, 0);
        for (int last_tap = 0; last_tap < 32; last_tap++)
            for (int gap = 2; gap <= 16; gap++) begin
                pattern = run_pattern(last_tap, 1) | run_pattern((last_tap + gap) % 32, 1);
                check("two runs", pattern, 3, 1'b0, 1'b0, 0, 0);
                pattern = run_pattern(last_tap, 2) | run_pattern((last_tap + gap + 1) % 32, 1);
                check("two runs", pattern, 3, 1'b1, 1'b0, 0, 0);
            end
        end_group("invalid patterns");

        // compare random patterns with the model
        begin_group();
        for (int n = 0; n < 4000; n++) begin
            pattern = $random(seed);
            if (n % 4 == 1)
                pattern = pattern & $random(seed) & $random(seed);
            if (n % 4 == 2)
                pattern = pattern & $random(seed) & $random(seed) & $random(seed) & $random(seed);
            if (n % 4 == 3)
                pattern = run_pattern($unsigned($random(seed)) % 32, 1 + $unsigned($random(seed)) % 3);
            check("random", pattern, $unsigned($random(seed)) % 16, 1'($random(seed)), 1'($random(seed)));
        end
        end_group("random patterns");

        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "encoder testbench failed");
        $finish(0);
    end

endmodule
