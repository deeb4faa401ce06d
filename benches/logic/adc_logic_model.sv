// Reference model of the ADC logic

`timescale 1ns / 1ps

module adc_logic_model #(
    parameter int VALID_CYCLES = 5
) (
    input  logic        clk,
    input  logic        pd,
    input  logic [30:0] dout,
    output logic [4:0]  nh,
    output logic        valid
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
endmodule
