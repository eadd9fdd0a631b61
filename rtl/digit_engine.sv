`timescale 1ns/1ps

// DIGIT calibration engine

module digit_engine (
    input  logic        clk,
    input  logic        rst_n,

    // converter
    input  logic [31:0] q,
    input  logic [3:0]  cnt,
    input  logic        half,
    input  logic        ovf,
    output logic        clr,
    output logic [5:0]  trim,

    // system
    output logic        pulse_req,
    output logic        pulse_sel,
    input  logic        meas_req,
    output logic        meas_ready,
    output logic        meas_done,
    output logic [8:0]  code,
    output logic        code_valid,
    output logic        late,
    output logic        cal_done,
    output logic        cal_fail
);

    // sequence timing in clock cycles
    // A reference or measured pulse must start within ARRIVAL_CYCLES of the
    // rise of pulse_req or meas_ready. The code comes from latches sampled
    // CONVERT_CYCLES after that latest arrival, and a latch that moves in the
    // GUARD_CYCLES after the sample marks the pulse late.
    localparam int SETTLE_CYCLES  = 160;
    localparam int ARRIVAL_CYCLES = 2;
    localparam int CONVERT_CYCLES = 5;
    localparam int SYNC_CYCLES    = 2;
    localparam int GUARD_CYCLES   = 5;

    localparam logic signed [10:0] TARGET = 11'sd100;
    localparam logic [9:0]  FAR      = '1;
    localparam logic [5:0]  MIDDLE   = 6'd32;
    localparam logic [5:0]  TOP      = 6'd63;

    typedef enum logic [3:0] {
        SETTLE,
        CLEAR,
        QUIET,
        ARM,
        CONVERT,
        GUARD,
        DECIDE,
        CHOOSE,
        RELEASE,
        DRAIN,
        IDLE
    } state_t;

    typedef enum logic [1:0] {
        SEARCH,
        FLOOR,
        FINAL,
        SERVE
    } phase_t;

    state_t      state;
    phase_t      phase;
    logic [7:0]  wait_count;
    logic        measuring;

    logic [37:0] sampled;
    logic [37:0] synced;
    logic [37:0] held;
    logic        disturbed;
    logic        late_now;

    logic [8:0]  fresh_code;
    logic        fresh_valid;
    logic [8:0]  taken_code;
    logic        taken_valid;
    logic [8:0]  short_code;
    logic        short_valid;

    logic [5:0]  mask;
    logic [5:0]  result;
    logic        kept_any;
    logic [9:0]  above_distance;
    logic [9:0]  below_distance;

    logic signed [10:0] difference;
    logic        unreadable;
    logic        above;
    logic        below;
    logic [9:0]  distance;
    logic [5:0]  nearest;

    // synchronise the latches
    // The latches settle long before they are read, but a late pulse can
    // move them at any time, so every bit passes two flops.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sampled <= '0;
            synced  <= '0;
        end else begin
            sampled <= {ovf, half, cnt, q};
            synced  <= sampled;
        end
    end

    digit_encoder encoder (
        .q     (synced[31:0]),
        .cnt   (synced[35:32]),
        .half  (synced[36]),
        .ovf   (synced[37]),
        .code  (fresh_code),
        .valid (fresh_valid)
    );

    // compare the reference pair with the target
    // An overflow or an invalid code on either side counts as above 100.
    assign difference = $signed({2'b00, taken_code}) - $signed({2'b00, short_code});
    assign unreadable = !taken_valid || !short_valid;
    assign above      = unreadable || difference > TARGET;
    assign below      = !unreadable && difference < TARGET;
    assign distance   = unreadable ? FAR
                      : difference > TARGET ? 10'(difference - TARGET) : 10'(TARGET - difference);

    // pick the nearer of the two bracketing codes, a tie going to the lower one
    assign nearest = above_distance <= below_distance ? result : result + 6'd1;

    assign late_now = disturbed || synced != held;

    // sequence conversions and the search
    // clr stays high through reset, so a reset leaves the converter clear.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= SETTLE;
            phase          <= SEARCH;
            wait_count     <= 8'(SETTLE_CYCLES - 1);
            measuring      <= 1'b0;
            held           <= '0;
            disturbed      <= 1'b0;
            taken_code     <= '0;
            taken_valid    <= 1'b0;
            short_code     <= '0;
            short_valid    <= 1'b0;
            mask           <= MIDDLE;
            result         <= '0;
            kept_any       <= 1'b0;
            above_distance <= FAR;
            below_distance <= FAR;
            trim           <= MIDDLE;
            clr            <= 1'b1;
            pulse_req      <= 1'b0;
            pulse_sel      <= 1'b0;
            meas_ready     <= 1'b0;
            meas_done      <= 1'b0;
            code           <= '0;
            code_valid     <= 1'b0;
            late           <= 1'b0;
            cal_done       <= 1'b0;
            cal_fail       <= 1'b0;
        end else begin
            meas_done <= 1'b0;

            case (state)

                // wait for the bias lines after a trim step
                SETTLE: begin
                    clr <= 1'b0;
                    if (wait_count != 0) begin
                        wait_count <= wait_count - 8'd1;
                    end else if (phase == FINAL) begin
                        clr   <= 1'b1;
                        state <= RELEASE;
                    end else begin
                        pulse_sel <= 1'b0;
                        clr       <= 1'b1;
                        state     <= CLEAR;
                    end
                end

                // clear the converter
                CLEAR: begin
                    clr   <= 1'b0;
                    state <= QUIET;
                end

                // keep one cycle between the clear and the request
                QUIET: begin
                    pulse_req  <= !measuring;
                    meas_ready <= measuring;
                    wait_count <= 8'(ARRIVAL_CYCLES - 1);
                    state      <= ARM;
                end

                // hold the request until the latest arrival
                ARM: begin
                    if (wait_count != 0) begin
                        wait_count <= wait_count - 8'd1;
                    end else begin
                        pulse_req  <= 1'b0;
                        meas_ready <= 1'b0;
                        wait_count <= 8'(CONVERT_CYCLES + SYNC_CYCLES - 1);
                        state      <= CONVERT;
                    end
                end

                // take the code once the conversion has settled
                CONVERT: begin
                    if (wait_count != 0) begin
                        wait_count <= wait_count - 8'd1;
                    end else begin
                        held        <= synced;
                        taken_code  <= fresh_code;
                        taken_valid <= fresh_valid;
                        disturbed   <= 1'b0;
                        wait_count  <= 8'(GUARD_CYCLES - 1);
                        state       <= GUARD;
                    end
                end

                // watch for latches that move after the code was taken
                GUARD: begin
                    disturbed <= late_now;
                    if (wait_count != 0) begin
                        wait_count <= wait_count - 8'd1;
                    end else if (measuring) begin
                        code       <= late_now || !taken_valid ? 9'd0 : taken_code;
                        code_valid <= !late_now && taken_valid;
                        late       <= late_now;
                        meas_done  <= 1'b1;
                        clr        <= 1'b1;
                        state      <= RELEASE;
                    end else if (late_now) begin
                        // end the search, the trim staying at the trial
                        late     <= 1'b1;
                        cal_fail <= 1'b1;
                        phase    <= SERVE;
                        clr      <= 1'b1;
                        state    <= RELEASE;
                    end else if (!pulse_sel) begin
                        short_code  <= taken_code;
                        short_valid <= taken_valid;
                        pulse_sel   <= 1'b1;
                        clr         <= 1'b1;
                        state       <= CLEAR;
                    end else begin
                        state <= DECIDE;
                    end
                end

                // keep or drop the trial bit
                // A bit is kept when the difference reads above 100, so the search
                // ends on a code above 100 whose next code up reads 100 or less.
                DECIDE: begin
                    if (phase == FLOOR) begin
                        above_distance <= distance;
                        if (below) begin
                            cal_fail <= 1'b1;
                            phase    <= FINAL;
                            state    <= RELEASE;
                            clr      <= 1'b1;
                        end else begin
                            state <= CHOOSE;
                        end
                    end else begin
                        if (above) begin
                            result         <= trim;
                            kept_any       <= 1'b1;
                            above_distance <= distance;
                        end else begin
                            below_distance <= distance;
                        end

                        if (mask == 6'd1) begin
                            state <= CHOOSE;
                        end else begin
                            mask       <= mask >> 1;
                            trim       <= (above ? trim : result) | (mask >> 1);
                            wait_count <= 8'(SETTLE_CYCLES - 1);
                            state      <= SETTLE;
                        end
                    end
                end

                // settle on the final code
                // The search never tries trim 0, so it is measured on its own
                // when every trial read 100 or less. The target is out of reach,
                // and cal_fail set, when trim 63 still reads above 100 or trim 0
                // already reads below it.
                CHOOSE: begin
                    wait_count <= 8'(SETTLE_CYCLES - 1);
                    if (phase == SEARCH && !kept_any) begin
                        phase <= FLOOR;
                        trim  <= '0;
                        state <= SETTLE;
                    end else if (result == TOP) begin
                        cal_fail <= 1'b1;
                        phase    <= FINAL;
                        clr      <= 1'b1;
                        state    <= RELEASE;
                    end else begin
                        phase <= FINAL;
                        trim  <= nearest;
                        if (nearest == trim) begin
                            clr   <= 1'b1;
                            state <= RELEASE;
                        end else begin
                            state <= SETTLE;
                        end
                    end
                end

                // clear the converter after use
                RELEASE: begin
                    clr        <= 1'b0;
                    wait_count <= 8'(SYNC_CYCLES - 1);
                    state      <= DRAIN;
                end

                // let the cleared latches through the synchroniser
                DRAIN: begin
                    if (wait_count != 0) begin
                        wait_count <= wait_count - 8'd1;
                    end else begin
                        phase    <= SERVE;
                        cal_done <= 1'b1;
                        state    <= IDLE;
                    end
                end

                // serve measurements and flag stray pulses
                // Measurements are served after cal_fail too, at the end code.
                IDLE: begin
                    if (synced != '0) begin
                        late       <= 1'b1;
                        code       <= '0;
                        code_valid <= 1'b0;
                        clr        <= 1'b1;
                        state      <= RELEASE;
                    end else if (meas_req) begin
                        measuring  <= 1'b1;
                        code       <= '0;
                        code_valid <= 1'b0;
                        late       <= 1'b0;
                        clr        <= 1'b1;
                        state      <= CLEAR;
                    end
                end

            endcase
        end
    end

endmodule
