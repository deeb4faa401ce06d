// Re-quantization table

`timescale 1ns / 1ps

module requantizer #(
    parameter int ENTRIES = 32,
    parameter int WIDTH = 9
) (
    input  logic                    clk,
    input  logic                    pd,
    input  logic                    rst,
    input  logic                    rq_load,
    input  logic                    rq_data,
    input  logic [4:0]              nh,
    input  logic                    valid,
    output logic signed [WIDTH-1:0] rq,
    output logic                    rq_valid
);
    localparam int TABLE_BITS = ENTRIES * WIDTH;
    // The count stops one past a whole table, so that an over-long load never wraps back to a whole one.
    localparam int COUNT_LIMIT = TABLE_BITS + 1;
    localparam int COUNT_BITS = $clog2(COUNT_LIMIT + 1);

    logic [TABLE_BITS-1:0] table_bits;
    logic [COUNT_BITS-1:0] bit_count;
    logic loading;
    logic loaded;
    logic clear;
    logic usable;
    logic [ENTRIES-1:0][WIDTH-1:0] entries;

    // shift the table in, entry 0 first and each entry MSB first
    // A whole load leaves entry n in bits TABLE_BITS-1-9n down to TABLE_BITS-9-9n.
    always_ff @(posedge clk)
        if (rq_load)
            table_bits <= {table_bits[TABLE_BITS-2:0], rq_data};

    // count the bits of a load and flag a whole one
    // PD leaves this state alone, because the table is configuration that must survive power-down.
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            loading <= 1'b0;
            bit_count <= '0;
            loaded <= 1'b0;
        end else begin
            loading <= rq_load;
            if (!rq_load)
                bit_count <= '0;
            else if (bit_count != COUNT_BITS'(COUNT_LIMIT))
                bit_count <= bit_count + 1'b1;
            if (rq_load && !loading)
                loaded <= 1'b0;
            else if (!rq_load && loading && bit_count == COUNT_BITS'(TABLE_BITS))
                loaded <= 1'b1;
        end
    end

    // look up the count of the previous cycle
    for (genvar n = 0; n < ENTRIES; n++) begin : split
        assign entries[n] = table_bits[TABLE_BITS - 1 - WIDTH * n -: WIDTH];
    end
    assign usable = valid && loaded && !rq_load;

    // register the code, zero while it is not valid
    assign clear = pd | rst;
    always_ff @(posedge clk or posedge clear) begin
        if (clear) begin
            rq <= '0;
            rq_valid <= 1'b0;
        end else begin
            rq <= usable ? entries[nh] : '0;
            rq_valid <= usable;
        end
    end
endmodule
