`timescale 1ns/1ps

// DIGIT engine testbench

module digit_engine_tb;

    localparam int TRIMS          = 64;
    localparam int MOST_WIDTHS    = 16;
    localparam int NORMAL         = 0;
    localparam int OVERFLOW       = 1;
    localparam int LOCKED         = 2;
    localparam int FULL_COUNT     = 480;

    // converter model
    localparam real CONVERSION_NS = 40.0;
    localparam real STEP_NS       = 2.0;
    localparam real CLEAR_NS      = 0.3;

    // engine contract
    localparam int  SETTLE_CYCLES   = 160;
    localparam int  ARRIVAL_CYCLES  = 2;
    localparam int  CONVERT_CYCLES  = 5;
    localparam real LATEST_NS       = 10.0 * ARRIVAL_CYCLES;
    localparam real SAMPLE_NS       = LATEST_NS + 10.0 * CONVERT_CYCLES;
    localparam int  MOST_CAL_CYCLES = 2000;
    localparam int  MOST_MEAS_CYCLES = 40;
    localparam int  HOLD_CYCLES     = 8;
    localparam int  FIRST_TRIM      = 32;
    localparam int  MOST_RUN_NS     = 200_000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [31:0] q = '0;
    logic [3:0]  cnt = '0;
    logic        half = 1'b0;
    logic        ovf = 1'b0;
    logic        meas_req = 1'b0;
    logic        clr;
    logic [5:0]  trim;
    logic        pulse_req;
    logic        pulse_sel;
    logic        meas_ready;
    logic        meas_done;
    logic [8:0]  code;
    logic        code_valid;
    logic        late;
    logic        cal_done;
    logic        cal_fail;

    // tables of the model
    int short_code [TRIMS];
    int short_state [TRIMS];
    int long_code [TRIMS];
    int long_state [TRIMS];
    int width_count = 0;
    int width_ps [MOST_WIDTHS];
    int measure_code [TRIMS][MOST_WIDTHS];
    int measure_state [TRIMS][MOST_WIDTHS];

    string set_name = "table";
    logic [TRIMS-1:0] expect_trims = '1;
    int    expect_fail = -1;
    int    seed = 1;

    int failures = 0;
    int group_checks;
    int group_failed;
    int generation = 0;
    int references = 0;
    int late_reference = 0;
    int requests = 0;
    int calibration_cycles;

    digit_engine dut (.*);

    always #5 clk = ~clk;

    // stop a run that hangs
    initial begin
        #(MOST_RUN_NS);
        $display("ERROR: time-out after %0d ns", MOST_RUN_NS);
        $finish(0);
    end

    // Count a failed check
    task automatic fail(input string message);
        failures++;
        group_failed++;
        if (failures <= 40)
            $display("FAIL %s: %s at %0.1f ns", set_name, message, $realtime);
    endtask

    task automatic check(input logic good, input string message);
        group_checks++;
        if (!good)
            fail(message);
    endtask

    task automatic begin_group();
        group_checks = 0;
        group_failed = 0;
    endtask

    task automatic end_group(input string name);
        $display("  %-32s %4d checks, %0d failed", name, group_checks, group_failed);
    endtask

    // Latches of a pulse that has passed a number of elements, as the
    // sampler and counter hold them
    task automatic set_latches(input int elements, input int length, input logic overflowed);
        logic [31:0] pattern;
        int last;

        pattern = '0;
        last = (elements + 31) % 32;
        for (int k = 0; k < length; k++)
            pattern[(last - k + 32) % 32] = 1'b1;
        q    = pattern;
        cnt  = 4'((1 + elements / 32) % 16);
        half = 1'(((elements + 16) / 32) % 2);
        ovf  = overflowed || elements >= FULL_COUNT;
    endtask

    // Run one conversion. The latches move every step until the pulse
    // dies, and stop moving when clr rises.
    task automatic convert(input int elements, input int state);
        int own;
        int passed;

        own = generation;
        for (real elapsed = 0.0; elapsed <= CONVERSION_NS; elapsed += STEP_NS) begin
            if (clr !== 1'b0 || generation != own)
                return;
            passed = $rtoi((state == LOCKED ? 2 * TRIMS : elements) * elapsed / CONVERSION_NS);
            if (elapsed < CONVERSION_NS)
                set_latches(passed, 2, 1'b0);
            else if (state == LOCKED)
                q = '1;
            else
                set_latches(elements, 1 + elements % 3, state == OVERFLOW);
            if (elapsed < CONVERSION_NS)
                #(STEP_NS);
        end
    endtask

    // clear the latches
    always @(posedge clr) begin
        generation++;
        #(CLEAR_NS);
        q    = '0;
        cnt  = '0;
        half = 1'b0;
        ovf  = 1'b0;
    end

    // Arrival within the request window, on a fixed seed
    function automatic real early_delay();
        return 1.0 + ($unsigned($random(seed)) % 170) / 10.0;
    endfunction

    // answer reference requests
    task automatic answer_reference(input int number, input logic long_pulse);
        real delay_ns;

        delay_ns = number == late_reference ? SAMPLE_NS + 12.0 : early_delay();
        #(delay_ns);
        if (long_pulse)
            convert(long_code[trim], long_state[trim]);
        else
            convert(short_code[trim], short_state[trim]);
    endtask

    always @(posedge pulse_req) begin
        references++;
        fork
            answer_reference(references, pulse_sel);
        join_none
    end

    // watch the sequencing every cycle
    logic       last_clr = 1'b1;
    logic       last_request = 1'b0;
    logic       last_pulse_req = 1'b0;
    logic       last_meas_ready = 1'b0;
    logic [5:0] last_trim = 6'(FIRST_TRIM);
    int         since_trim = 0;
    int         clr_run = 0;
    logic       clr_from_reset = 1'b1;
    int         request_run = 0;
    int         open_cycles = 0;

    always @(negedge clk) begin
        if (trim !== last_trim) begin
            if (rst_n === 1'b1 && open_cycles > 0)
                fail($sformatf("trim moved from %0d to %0d during a conversion", last_trim, trim));
            if (rst_n === 1'b1 && cal_done === 1'b1)
                fail("trim moved after cal_done");
            since_trim = 0;
        end else begin
            since_trim++;
        end

        if (rst_n !== 1'b1) begin
            clr_from_reset = 1'b1;
            clr_run = 0;
            request_run = 0;
            open_cycles = 0;
        end else begin
            // look for unknown outputs
            if ((^{clr, trim, pulse_req, pulse_sel, meas_ready, meas_done, code,
                   code_valid, late, cal_done, cal_fail}) === 1'bx)
                fail($sformatf("unknown output: clr %b trim %b pulse_req %b pulse_sel %b meas_ready %b meas_done %b code %b code_valid %b late %b cal_done %b cal_fail %b",
                               clr, trim, pulse_req, pulse_sel, meas_ready, meas_done, code, code_valid, late,
                               cal_done, cal_fail));

            // hold clr for one cycle
            if (clr) begin
                clr_run++;
            end else begin
                if (last_clr && clr_run != 1 && !clr_from_reset)
                    fail($sformatf("clr high for %0d cycles", clr_run));
                clr_run = 0;
                clr_from_reset = 1'b0;
            end

            // ask only with clr low since the last cycle
            if ((pulse_req || meas_ready) && (clr || last_clr))
                fail("request while clr was high in this or the last cycle");
            if (pulse_req && meas_ready)
                fail("pulse_req and meas_ready together");
            if (pulse_req && cal_done)
                fail("reference asked for after cal_done");
            if (meas_ready && !cal_done)
                fail("meas_ready before cal_done");
            if (pulse_req && !last_pulse_req && since_trim < SETTLE_CYCLES)
                fail($sformatf("reference asked for %0d cycles after a trim step", since_trim));

            // keep each request open for the arrival window
            if (pulse_req || meas_ready) begin
                request_run++;
            end else begin
                if (last_request && request_run != ARRIVAL_CYCLES)
                    fail($sformatf("request open for %0d cycles", request_run));
                request_run = 0;
            end

            // keep the trim until the latches are read
            if ((pulse_req && !last_pulse_req) || (meas_ready && !last_meas_ready))
                open_cycles = ARRIVAL_CYCLES + CONVERT_CYCLES;
            else if (open_cycles > 0)
                open_cycles--;

            // show a code only with code_valid
            if (!code_valid && code != 0)
                fail("code without code_valid");
            if (code_valid && !cal_done)
                fail("code_valid before cal_done");
        end

        last_clr        = clr;
        last_request    = pulse_req || meas_ready;
        last_pulse_req  = pulse_req;
        last_meas_ready = meas_ready;
        last_trim       = trim;
    end

    // Read the tables written by the bench
    task automatic read_tables();
        string path;
        int    file;
        int    count;
        int    elements;
        int    state;

        if (!$value$plusargs("table=%s", path)) begin
            fail("no +table given");
            return;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            fail($sformatf("cannot open %s", path));
            return;
        end
        for (int t = 0; t < TRIMS; t++) begin
            count = $fscanf(file, "%d %d %d %d", short_code[t], short_state[t], long_code[t], long_state[t]);
            if (count != 4) begin
                fail($sformatf("table %s ends at trim %0d", path, t));
                break;
            end
        end
        $fclose(file);

        if (!$value$plusargs("measure=%s", path))
            return;
        file = $fopen(path, "r");
        if (file == 0) begin
            fail($sformatf("cannot open %s", path));
            return;
        end
        count = $fscanf(file, "%d", width_count);
        if (count != 1 || width_count < 1 || width_count > MOST_WIDTHS) begin
            fail($sformatf("bad width count in %s", path));
            width_count = 0;
        end
        for (int w = 0; w < width_count; w++)
            if ($fscanf(file, "%d", width_ps[w]) != 1)
                fail($sformatf("widths of %s end at %0d", path, w));
        count = 0;
        for (int t = 0; t < TRIMS; t++)
            for (int w = 0; w < width_count; w++) begin
                count += $fscanf(file, "%d %d", elements, state);
                measure_code[t][w]  = elements;
                measure_state[t][w] = state;
            end
        if (count != 2 * TRIMS * width_count)
            fail($sformatf("measure table %s holds %0d of %0d values", path, count, 2 * TRIMS * width_count));
        $fclose(file);
    endtask

    // Reset the engine for three cycles
    task automatic reset_engine();
        @(negedge clk);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
    endtask

    // Wait for cal_done and report its time
    task automatic wait_calibration(output logic finished);
        finished = 1'b0;
        for (calibration_cycles = 0; calibration_cycles < MOST_CAL_CYCLES; calibration_cycles++) begin
            @(negedge clk);
            if (cal_done === 1'b1) begin
                finished = 1'b1;
                return;
            end
        end
    endtask

    // Check the state held while rst_n is low
    task automatic check_reset_state(input string when);
        check(clr === 1'b1, $sformatf("%s: clr %b, not 1", when, clr));
        check(trim === 6'(FIRST_TRIM), $sformatf("%s: trim %0d, not %0d", when, trim, FIRST_TRIM));
        check(pulse_req === 1'b0 && meas_ready === 1'b0 && meas_done === 1'b0,
              $sformatf("%s: pulse_req %b meas_ready %b meas_done %b", when, pulse_req, meas_ready, meas_done));
        check(code === 9'd0 && code_valid === 1'b0 && late === 1'b0,
              $sformatf("%s: code %0d valid %b late %b", when, code, code_valid, late));
        check(cal_done === 1'b0 && cal_fail === 1'b0,
              $sformatf("%s: cal_done %b cal_fail %b", when, cal_done, cal_fail));
    endtask

    task automatic check_converter_clear(input string when);
        check(q === '0 && cnt === '0 && half === 1'b0 && ovf === 1'b0,
              $sformatf("%s: latches q=%h cnt=%0d half=%b ovf=%b", when, q, cnt, half, ovf));
    endtask

    // Calibrate and compare with the expected trim code
    task automatic check_calibration(input string when, input logic want_late);
        logic finished;

        wait_calibration(finished);
        check(finished, $sformatf("%s: no cal_done within %0d cycles", when, MOST_CAL_CYCLES));
        if (!finished)
            return;
        if (!want_late)
            check(expect_trims[trim], $sformatf("%s: trim %0d, expected one of %h", when, trim, expect_trims));
        if (expect_fail >= 0 && !want_late)
            check(cal_fail == 1'(expect_fail), $sformatf("%s: cal_fail %b, expected %0d", when, cal_fail, expect_fail));
        if (want_late)
            check(cal_fail === 1'b1, $sformatf("%s: cal_fail %b after a late reference", when, cal_fail));
        check(late === want_late, $sformatf("%s: late %b, expected %b", when, late, want_late));
        check(code_valid === 1'b0, $sformatf("%s: code_valid %b before any request", when, code_valid));
    endtask

    // Ask for one measurement, send the pulse after a delay from the rise
    // of meas_ready (none for a negative delay), and wait for meas_done
    task automatic measure(input int index, input real delay_ns, output logic done);
        int   own;
        logic stale;

        requests++;
        own = requests;
        fork
            if (delay_ns >= 0.0) begin
                @(posedge meas_ready);
                if (requests == own) begin
                    #(delay_ns);
                    convert(measure_code[trim][index], measure_state[trim][index]);
                end
            end
        join_none

        @(negedge clk);
        meas_req = 1'b1;
        done = 1'b0;
        stale = 1'b0;
        for (int cycles = 0; cycles < MOST_MEAS_CYCLES; cycles++) begin
            @(negedge clk);
            if (meas_ready)
                meas_req = 1'b0;
            if (meas_done === 1'b1) begin
                done = 1'b1;
                break;
            end
            if (!meas_req && code_valid !== 1'b0)
                stale = 1'b1;
        end
        meas_req = 1'b0;
        check(!stale, "an earlier code stayed valid during the request");
    endtask

    // Measure one width and compare the result
    task automatic check_measurement(input string label, input int index, input real delay_ns,
                                     input logic want_late);
        logic done;
        int   want_code;
        logic want_valid;

        want_valid = !want_late && delay_ns >= 0.0 && measure_state[trim][index] == NORMAL;
        want_code  = want_valid ? measure_code[trim][index] : 0;
        measure(index, delay_ns, done);
        check(done, $sformatf("%s: no meas_done", label));
        if (!done)
            return;
        check(code === 9'(want_code) && code_valid === want_valid && late === want_late,
              $sformatf("%s: code %0d valid %b late %b, expected code %0d valid %b late %b",
                        label, code, code_valid, late, want_code, want_valid, want_late));
        check_result_held(label);
    endtask

    // Hold the result while idle, with the converter cleared
    task automatic check_result_held(input string label);
        logic [8:0] kept_code;
        logic       kept_valid;
        logic       kept_late;

        kept_code  = code;
        kept_valid = code_valid;
        kept_late  = late;
        repeat (HOLD_CYCLES) @(negedge clk);
        check(code === kept_code && code_valid === kept_valid && late === kept_late,
              $sformatf("%s: result changed while idle", label));
        check_converter_clear($sformatf("%s, idle", label));
    endtask

    initial begin
        logic finished;
        logic done;
        int   reset_reference;
        int   widest;

        void'($value$plusargs("name=%s", set_name));
        void'($value$plusargs("expect_trims=%h", expect_trims));
        void'($value$plusargs("expect_fail=%d", expect_fail));
        void'($value$plusargs("seed=%d", seed));
        begin_group();
        read_tables();
        if (failures != 0) begin
            $display("failures = %0d", failures);
            $finish(0);
        end

        // search alone
        if ($test$plusargs("search_only")) begin
            #1 rst_n = 1'b0;
            reset_engine();
            wait_calibration(finished);
            check(finished, $sformatf("no cal_done within %0d cycles", MOST_CAL_CYCLES));
            $display("trim = %0d", trim);
            $display("cal_fail = %0d", cal_fail);
            $display("late = %0d", late);
            $display("calibration_cycles = %0d", calibration_cycles);
            $display("failures = %0d", failures);
            $finish(0);
        end

        $display("set %s: trim codes allowed %h, cal_fail %0d", set_name, expect_trims, expect_fail);
        check(width_count >= 2, "no measurement table");
        end_group("tables");

        // reset in the middle of the search
        begin_group();
        #1 rst_n = 1'b0;
        reset_engine();
        reset_reference = 5 + $unsigned($random(seed)) % 4;
        for (int n = 0; n < MOST_CAL_CYCLES && references < reset_reference; n++)
            @(posedge clk);
        check(references == reset_reference, $sformatf("only %0d references asked for", references));
        #(3.0 + early_delay());
        rst_n = 1'b0;
        #1;
        check_reset_state("reset during search");
        repeat (2) @(negedge clk);
        check_reset_state("two cycles into reset");
        check_converter_clear("reset during search");
        rst_n = 1'b1;
        @(negedge clk);
        check(clr === 1'b0 && pulse_req === 1'b0 && cal_done === 1'b0 && code_valid === 1'b0,
              "first cycle after reset");
        end_group($sformatf("reset at reference %0d", reset_reference));

        // calibrate
        begin_group();
        check_calibration("calibration", 1'b0);
        $display("  calibrated: trim %0d cal_fail %0d after %0d cycles and %0d references",
                 trim, cal_fail, calibration_cycles, references);
        end_group("calibration");
        if (cal_done !== 1'b1) begin
            $display("failures = %0d", failures);
            $finish(0);
        end

        // measure every width twice, early and at the latest arrival
        begin_group();
        widest = 0;
        for (int w = 0; w < width_count; w++) begin
            check_measurement($sformatf("%0d ps early", width_ps[w]), w, early_delay(), 1'b0);
            check_measurement($sformatf("%0d ps latest", width_ps[w]), w, LATEST_NS - 0.5, 1'b0);
            if (measure_state[trim][w] == NORMAL && width_ps[w] > width_ps[widest])
                widest = w;
        end
        end_group("repeated measurements");

        // a request without a pulse gives no code
        begin_group();
        check_measurement("no pulse", widest, -1.0, 1'b0);
        check_measurement("after no pulse", widest, early_delay(), 1'b0);
        end_group("missing pulse");

        // a pulse within the converter's margin is read
        begin_group();
        check_measurement("5 ns past the latest arrival", widest, LATEST_NS + 5.0, 1'b0);
        end_group("arrival within the margin");

        // late pulses
        begin_group();
        check_measurement("arrival after the read", widest, SAMPLE_NS + 12.0, 1'b1);
        check_measurement("recovery", widest, early_delay(), 1'b0);
        check_measurement("conversion across the read", widest, LATEST_NS + 15.0, 1'b1);
        check_measurement("recovery", widest, early_delay(), 1'b0);
        end_group("late pulses");

        // a stray pulse while idle withdraws the code
        begin_group();
        check(code_valid === 1'b1, "no code before the stray pulse");
        fork
            convert(measure_code[trim][widest], measure_state[trim][widest]);
        join_none
        repeat (6) @(negedge clk);
        check(late === 1'b1 && code_valid === 1'b0 && code === 9'd0,
              $sformatf("stray pulse: late %b code_valid %b code %0d", late, code_valid, code));
        repeat (4) @(negedge clk);
        check_converter_clear("after the stray pulse");
        check_measurement("recovery", widest, early_delay(), 1'b0);
        end_group("stray pulse while idle");

        // reset during a measurement
        begin_group();
        fork
            begin
                @(posedge meas_ready);
                #(LATEST_NS + 10.0);
                rst_n = 1'b0;
                #1;
                check_reset_state("reset during a measurement");
            end
        join_none
        measure(widest, early_delay(), done);
        check(!done, "meas_done despite a reset");
        @(negedge clk);
        check_converter_clear("reset during a measurement");
        rst_n = 1'b1;
        check_calibration("calibration after reset", 1'b0);
        check_measurement("measurement after recalibration", widest, early_delay(), 1'b0);
        end_group("reset during a measurement");

        // a late reference ends the calibration in cal_fail
        begin_group();
        late_reference = references + 3;
        reset_engine();
        check_calibration("late reference", 1'b1);
        repeat (4) @(negedge clk);
        check_converter_clear("after the late reference");
        late_reference = 0;
        reset_engine();
        check_calibration("calibration after the late reference", 1'b0);
        end_group("late reference");

        $display("trim = %0d", trim);
        $display("cal_fail = %0d", cal_fail);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
