// ADC output logic

`timescale 1ns / 1ps

module full_adder (
    input  logic a,
    input  logic b,
    input  logic c,
    output logic sum,
    output logic carry
);
    assign sum = a ^ b ^ c;
    assign carry = (a & b) | (a & c) | (b & c);
endmodule

module adc_logic #(
    parameter int VALID_CYCLES = 5
) (
    input  logic        clk,
    input  logic        pd,
    input  logic        rst,
    input  logic        rq_load,
    input  logic        rq_data,
    input  logic [30:0] dout,
    output logic [4:0]  nh,
    output logic        valid,
    output logic [8:0]  rq,
    output logic        rq_valid
);
    localparam int COUNT_BITS = $clog2(VALID_CYCLES + 1);

    logic [1:0] release_sync;
    logic running;
    logic [30:0] captured;

    // synchronise the power-down release
    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    // PD clears every register at once. Until the synchronised release the registers are held clear on
    // each edge as well, so a register that never saw PD rise (as at the start of a simulation) is
    // cleared before it is used. The asynchronous clear must test PD alone, because synthesis infers
    // it only from an if on the signal of the event list.
    assign running = release_sync[1];

    // capture the latched decisions
    always_ff @(negedge clk or posedge pd) begin
        if (pd)
            captured <= '0;
        else if (!running)
            captured <= '0;
        else
            captured <= dout;
    end

    // reduce level 1, weight 1
    logic [9:0] level1_sum_weight1, level1_carry_weight2;
    for (genvar i = 0; i < 10; i++) begin : level1_weight1
        full_adder adder (
            captured[3*i], captured[3*i+1], captured[3*i+2],
            level1_sum_weight1[i], level1_carry_weight2[i]);
    end

    // reduce level 2, weights 1 and 2
    logic [10:0] level2_in_weight1;
    logic [2:0] level2_sum_weight1, level2_carry_weight2, level2_sum_weight2, level2_carry_weight4;
    assign level2_in_weight1 = {captured[30], level1_sum_weight1};
    for (genvar i = 0; i < 3; i++) begin : level2
        full_adder adder_weight1 (
            level2_in_weight1[3*i], level2_in_weight1[3*i+1], level2_in_weight1[3*i+2],
            level2_sum_weight1[i], level2_carry_weight2[i]);
        full_adder adder_weight2 (
            level1_carry_weight2[3*i], level1_carry_weight2[3*i+1], level1_carry_weight2[3*i+2],
            level2_sum_weight2[i], level2_carry_weight4[i]);
    end

    // reduce level 3, weights 1, 2 and 4
    logic [4:0] level3_in_weight1;
    logic [6:0] level3_in_weight2;
    logic level3_sum_weight1, level3_carry_weight2, level3_sum_weight4, level3_carry_weight8;
    logic [1:0] level3_sum_weight2, level3_carry_weight4;
    assign level3_in_weight1 = {level2_in_weight1[10:9], level2_sum_weight1};
    assign level3_in_weight2 = {level1_carry_weight2[9], level2_carry_weight2, level2_sum_weight2};
    full_adder level3_weight1 (
        level3_in_weight1[0], level3_in_weight1[1], level3_in_weight1[2],
        level3_sum_weight1, level3_carry_weight2);
    for (genvar i = 0; i < 2; i++) begin : level3_weight2
        full_adder adder (
            level3_in_weight2[3*i], level3_in_weight2[3*i+1], level3_in_weight2[3*i+2],
            level3_sum_weight2[i], level3_carry_weight4[i]);
    end
    full_adder level3_weight4 (
        level2_carry_weight4[0], level2_carry_weight4[1], level2_carry_weight4[2],
        level3_sum_weight4, level3_carry_weight8);

    // register the carry-save columns
    logic [2:0] stage_weight1;
    logic [3:0] stage_weight2;
    logic [2:0] stage_weight4;
    logic stage_weight8;
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            stage_weight1 <= '0;
            stage_weight2 <= '0;
            stage_weight4 <= '0;
            stage_weight8 <= 1'b0;
        end else if (!running) begin
            stage_weight1 <= '0;
            stage_weight2 <= '0;
            stage_weight4 <= '0;
            stage_weight8 <= 1'b0;
        end else begin
            stage_weight1 <= {level3_in_weight1[4:3], level3_sum_weight1};
            stage_weight2 <= {level3_carry_weight2, level3_in_weight2[6], level3_sum_weight2};
            stage_weight4 <= {level3_carry_weight4, level3_sum_weight4};
            stage_weight8 <= level3_carry_weight8;
        end
    end

    // reduce level 4, all weights
    logic level4_sum_weight1, level4_carry_weight2, level4_sum_weight2;
    logic level4_carry_weight4, level4_sum_weight4, level4_carry_weight8;
    full_adder level4_weight1 (
        stage_weight1[0], stage_weight1[1], stage_weight1[2],
        level4_sum_weight1, level4_carry_weight2);
    full_adder level4_weight2 (
        stage_weight2[0], stage_weight2[1], stage_weight2[2],
        level4_sum_weight2, level4_carry_weight4);
    full_adder level4_weight4 (
        stage_weight4[0], stage_weight4[1], stage_weight4[2],
        level4_sum_weight4, level4_carry_weight8);

    // add the last two rows
    logic total_weight2, carry_weight4, total_weight4, carry_weight8, total_weight8, total_weight16;
    full_adder final_weight2 (
        stage_weight2[3], level4_sum_weight2, level4_carry_weight2,
        total_weight2, carry_weight4);
    full_adder final_weight4 (
        level4_sum_weight4, level4_carry_weight4, carry_weight4,
        total_weight4, carry_weight8);
    full_adder final_weight8 (
        stage_weight8, level4_carry_weight8, carry_weight8,
        total_weight8, total_weight16);

    // register the count
    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            nh <= '0;
        else if (!running)
            nh <= '0;
        else
            nh <= {total_weight16, total_weight8, total_weight4, total_weight2, level4_sum_weight1};
    end

    // flag settled codes
    logic [COUNT_BITS-1:0] settle_count;
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            settle_count <= '0;
            valid <= 1'b0;
        end else if (!running) begin
            settle_count <= '0;
            valid <= 1'b0;
        end else if (settle_count != COUNT_BITS'(VALID_CYCLES)) begin
            settle_count <= settle_count + 1'b1;
            valid <= settle_count == COUNT_BITS'(VALID_CYCLES - 1);
        end
    end

    // re-quantize the count
    requantizer coder (
        .clk(clk), .pd(pd), .rst(rst), .rq_load(rq_load), .rq_data(rq_data), .nh(nh), .valid(valid),
        .rq(rq), .rq_valid(rq_valid));
endmodule
