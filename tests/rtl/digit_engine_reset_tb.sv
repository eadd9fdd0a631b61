`timescale 1ns/1ps

// DIGIT engine reset test

module digit_engine_reset_tb;

    localparam real CLEAR_NS    = 0.3;
    localparam int  AFTER_CYCLES = 8;
    localparam int  MOST_CYCLES = 1500;
    localparam int  MOST_RUN_NS = 100_000;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic [31:0] q = 'x;
    logic [3:0]  cnt = 'x;
    logic        half = 1'bx;
    logic        ovf = 1'bx;
    logic        meas_req = 1'bx;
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

    int unknowns = 0;
    int samples = 0;

    digit_engine dut (.*);

    // The converter's latches are unknown at power-up and clear while clr is high.
    always @(posedge clr) begin
        #(CLEAR_NS);
        q    = '0;
        cnt  = '0;
        half = 1'b0;
        ovf  = 1'b0;
    end

    // Count every output that is X or Z
    task automatic sample(input string when);
        int found;

        found = 0;
        found += ((^clr) === 1'bx);
        found += ((^trim) === 1'bx);
        found += ((^pulse_req) === 1'bx);
        found += ((^pulse_sel) === 1'bx);
        found += ((^meas_ready) === 1'bx);
        found += ((^meas_done) === 1'bx);
        found += ((^code) === 1'bx);
        found += ((^code_valid) === 1'bx);
        found += ((^late) === 1'bx);
        found += ((^cal_done) === 1'bx);
        found += ((^cal_fail) === 1'bx);
        samples++;
        if (found != 0) begin
            unknowns += found;
            $display("UNKNOWN %s: %0d outputs, clr=%b trim=%b pulse_req=%b pulse_sel=%b meas_ready=%b meas_done=%b code=%b code_valid=%b late=%b cal_done=%b cal_fail=%b",
                     when, found, clr, trim, pulse_req, pulse_sel, meas_ready, meas_done, code,
                     code_valid, late, cal_done, cal_fail);
        end
    endtask

    // Release reset and sample the first cycles after it
    task automatic release_reset(input string when);
        @(negedge clk);
        rst_n = 1'b1;
        for (int n = 1; n <= AFTER_CYCLES; n++) begin
            @(negedge clk);
            sample($sformatf("%s, cycle %0d after release", when, n));
        end
    endtask

    // Assert reset between clock edges and sample it
    task automatic assert_reset(input string when);
        #3;
        rst_n = 1'b0;
        #1;
        sample($sformatf("%s, 1 ns into reset", when));
        repeat (2) @(negedge clk);
        sample($sformatf("%s, two cycles into reset", when));
    endtask

    always #5 clk = ~clk;

    // stop a run that hangs
    initial begin
        #(MOST_RUN_NS);
        $display("ERROR: time-out after %0d ns", MOST_RUN_NS);
        $finish(0);
    end

    initial begin
        // power-up with unknown inputs
        $display("power-up with unknown inputs");
        #1 rst_n = 1'b0;
        #1 sample("power-up, before the first clock");
        repeat (3) @(negedge clk);
        sample("power-up, three cycles into reset");
        meas_req = 1'b0;
        release_reset("power-up");

        // reset during the first trial's settling
        $display("reset during trim settling");
        repeat (20) @(negedge clk);
        assert_reset("settling");
        release_reset("settling");

        // reset with a reference conversion open
        $display("reset during a reference conversion");
        for (int n = 0; n < MOST_CYCLES && pulse_req !== 1'b1; n++)
            @(negedge clk);
        if (pulse_req !== 1'b1) begin
            $display("ERROR: no reference requested within %0d cycles", MOST_CYCLES);
            $finish(0);
        end
        assert_reset("reference conversion");
        release_reset("reference conversion");

        // No pulse ever arrives, so every trial reads above 100 and the
        // search ends at trim 63 in cal_fail.
        $display("reset after cal_done");
        for (int n = 0; n < MOST_CYCLES && cal_done !== 1'b1; n++)
            @(negedge clk);
        if (cal_done !== 1'b1) begin
            $display("ERROR: no cal_done within %0d cycles, so the later cases cannot run", MOST_CYCLES);
            $finish(0);
        end
        sample("calibration ended");
        assert_reset("idle after calibration");
        release_reset("idle after calibration");

        // reset with a measurement open
        $display("reset during a measurement");
        for (int n = 0; n < MOST_CYCLES && cal_done !== 1'b1; n++)
            @(negedge clk);
        meas_req = 1'b1;
        for (int n = 0; n < MOST_CYCLES && meas_ready !== 1'b1; n++)
            @(negedge clk);
        meas_req = 1'b0;
        if (meas_ready !== 1'b1) begin
            $display("ERROR: no meas_ready within %0d cycles", MOST_CYCLES);
            $finish(0);
        end
        assert_reset("measurement");
        release_reset("measurement");

        $display("%0d samples", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
