`timescale 1ns/1ps

// DIGIT code encoder

module digit_encoder (
    input  logic [31:0] q,
    input  logic [3:0]  cnt,
    input  logic        half,
    input  logic        ovf,
    output logic [8:0]  code,
    output logic        valid
);

    logic [31:0] run_end;
    logic [5:0]  set_count;
    logic [5:0]  end_count;
    logic [4:0]  p;
    logic        one_run;
    logic        before_half;
    logic        near_wrap;
    logic        parity_error;
    logic [4:0]  count;

    // mark run ends
    always_comb begin
        for (int k = 0; k < 32; k++)
            run_end[k] = q[k] & ~q[(k + 1) % 32];
    end

    // find the run and its end
    always_comb begin
        set_count = '0;
        end_count = '0;
        p = '0;
        for (int k = 0; k < 32; k++) begin
            set_count = set_count + 6'(q[k]);
            end_count = end_count + 6'(run_end[k]);
            if (run_end[k])
                p = 5'(k);
        end
    end

    assign one_run = end_count == 6'd1 && set_count <= 6'd3;

    // settle the lap count near tap 31
    // The count equals the q15 rises plus one exactly when p is 31 or 0 to 14.
    // A runt at tap 31 can be counted without a latch (p in 23 to 30) or
    // latched without a count (p in 31 or 0 to 7).
    assign before_half  = p == 5'd31 || p <= 5'd14;
    assign near_wrap    = p >= 5'd23 || p <= 5'd7;
    assign parity_error = cnt[0] != (half ^ before_half);

    always_comb begin
        if (near_wrap && parity_error)
            count = (p >= 5'd23 && p <= 5'd30) ? {1'b0, cnt} - 5'd1 : {1'b0, cnt} + 5'd1;
        else
            count = {1'b0, cnt};
    end

    // form the code
    // A count of 0 settled down wraps to 31 in five bits and fails the upper bound.
    assign valid = one_run && !ovf && count >= 5'd1 && count <= 5'd15;
    assign code  = valid ? {count[3:0] - 4'd1, p + 5'd1} : 9'd0;

endmodule
