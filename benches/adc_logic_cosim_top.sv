// ADC logic for co-simulation

`timescale 1ns / 1ps

module adc_logic_cosim_top #(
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
    localparam int ENTRIES = 32;
    localparam int WIDTH = 9;

    adc_logic #(.VALID_CYCLES(VALID_CYCLES)) dut (
        .clk(clk), .pd(pd), .rst(rst), .rq_load(rq_load), .rq_data(rq_data), .dout(dout),
        .nh(nh), .valid(valid), .rq(rq), .rq_valid(rq_valid));

    // Preset the table and its load state at time zero, in place of a serial load of 6 us. The plusarg
    // +rq_table=FILE names a $readmemh file of 32 lines, line n holding the entry of count n as three hex
    // digits. Without it, or with a table that does not read whole, the loaded flag stays clear.
    initial begin
        string table_file;
        logic [WIDTH-1:0] entries [ENTRIES];
        int file;
        int unread;

        dut.coder.loading = 1'b0;
        dut.coder.bit_count = '0;
        dut.coder.loaded = 1'b0;
        if ($value$plusargs("rq_table=%s", table_file)) begin
            file = $fopen(table_file, "r");
            if (file == 0) begin
                $display("ERROR: rq_table: cannot open %s, the table stays unloaded", table_file);
            end else begin
                $fclose(file);
                for (int entry = 0; entry < ENTRIES; entry++)
                    entries[entry] = 'x;
                $readmemh(table_file, entries);
                unread = 0;
                for (int entry = 0; entry < ENTRIES; entry++)
                    if ($isunknown(entries[entry]))
                        unread++;
                if (unread > 0) begin
                    $display("ERROR: rq_table: %0d of %0d entries of %s did not read, the table stays unloaded",
                             unread, ENTRIES, table_file);
                end else begin
                    for (int entry = 0; entry < ENTRIES; entry++)
                        dut.coder.table_bits[ENTRIES * WIDTH - 1 - WIDTH * entry -: WIDTH] = entries[entry];
                    dut.coder.loaded = 1'b1;
                    $display("rq_table: %0d entries preset from %s", ENTRIES, table_file);
                end
            end
        end else begin
            $display("rq_table: no table, RQ_VALID stays low");
        end
    end
endmodule
