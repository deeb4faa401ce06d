// Reference model of the ADC logic

`timescale 1ns / 1ps

module adc_logic_model #(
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
    // Rising edges seen with PD low. The second one is the synchronised release, the first count
    // reaches NH two edges later and VALID comes VALID_CYCLES edges after the release.
    localparam int RELEASE_EDGE = 2;
    localparam int FIRST_COUNT_EDGE = RELEASE_EDGE + 2;
    localparam int VALID_EDGE = RELEASE_EDGE + VALID_CYCLES;
    localparam int SATURATION = VALID_EDGE + FIRST_COUNT_EDGE;

    int edges;
    int sampled;
    int held;

    // count the high bits
    function automatic int ones(input logic [30:0] word);
        int total = 0;
        for (int bit_index = 0; bit_index < 31; bit_index++)
            if (word[bit_index] === 1'b1)
                total++;
            else if (word[bit_index] !== 1'b0)
                return -1;
        return total;
    endfunction

    // sample the decisions on the falling edge
    always @(negedge clk)
        sampled <= ones(dout);

    // step the pipeline on the rising edge, clear at once in power-down
    always @(posedge clk or posedge pd) begin
        if (pd) begin
            edges <= 0;
            held <= 0;
            nh <= '0;
            valid <= 1'b0;
        end else begin
            edges <= edges < SATURATION ? edges + 1 : edges;
            held <= sampled;
            nh <= edges + 1 >= FIRST_COUNT_EDGE ? (held < 0 ? 'x : 5'(held)) : '0;
            valid <= edges + 1 >= VALID_EDGE;
        end
    end

    // Re-quantizer. The table is taken only from a load of exactly 32 entries of 9 bits, entry 0 first and
    // each entry MSB first, once RQ_LOAD is seen low again. RST and the start of any load forget it.
    localparam int TABLE_BITS = 32 * 9;

    logic stream [$];
    bit in_load;
    bit table_whole;
    logic [8:0] table_entries [32];

    // collect the load on the rising edge
    always @(posedge clk or posedge rst) begin
        if (rst) begin
            stream.delete();
            in_load <= 1'b0;
            table_whole <= 1'b0;
        end else if (rq_load === 1'b1) begin
            if (!in_load) begin
                stream.delete();
                table_whole <= 1'b0;
            end
            stream.push_back(rq_data);
            in_load <= 1'b1;
        end else begin
            if (in_load && stream.size() == TABLE_BITS) begin
                for (int entry = 0; entry < 32; entry++)
                    for (int bit_index = 0; bit_index < 9; bit_index++)
                        table_entries[entry][8 - bit_index] <= stream[9 * entry + bit_index];
                table_whole <= 1'b1;
            end
            in_load <= 1'b0;
        end
    end

    // look up the previous count, clear at once in power-down and on RST
    always @(posedge clk or posedge pd or posedge rst) begin
        if (pd || rst) begin
            rq <= '0;
            rq_valid <= 1'b0;
        end else if (valid === 1'b1 && table_whole && rq_load === 1'b0) begin
            rq <= table_entries[nh];
            rq_valid <= 1'b1;
        end else begin
            rq <= '0;
            rq_valid <= 1'b0;
        end
    end
endmodule
