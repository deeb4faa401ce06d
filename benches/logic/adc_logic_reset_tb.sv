// ADC logic reset test

`timescale 1ns / 1ps

module adc_logic_reset_tb;
    parameter int VALID_CYCLES = 5;
    parameter int SEED = 11;

    localparam realtime HALF_PERIOD = 10.0;
    localparam realtime SAMPLE_STEP = 0.25;

    // The first instance sees RST and then PD rise from unknown with the clock stopped. The second starts
    // with PD and RST high from time zero and no edge on them, as in the co-simulation, so only a clock
    // edge clears it.
    logic clk = 1'b0;
    logic clock_running = 1'b0;
    logic pd;
    logic pd_from_start = 1'b1;
    logic rst;
    logic rst_from_start = 1'b1;
    logic rq_load = 1'b0;
    logic rq_data = 'x;
    logic [30:0] dout = 'x;
    logic [4:0] nh, nh_from_start;
    logic valid, valid_from_start;
    logic [8:0] rq, rq_from_start;
    logic rq_valid, rq_valid_from_start;

    bit checking_rq = 1'b0;
    bit checking = 1'b0;
    bit checking_from_start = 1'b0;
    int unknown_outputs = 0;
    int samples = 0;
    int seed = SEED;

    adc_logic #(.VALID_CYCLES(VALID_CYCLES)) dut (
        .clk(clk), .pd(pd), .rst(rst), .rq_load(rq_load), .rq_data(rq_data), .dout(dout),
        .nh(nh), .valid(valid), .rq(rq), .rq_valid(rq_valid));

    adc_logic #(.VALID_CYCLES(VALID_CYCLES)) dut_from_start (
        .clk(clk), .pd(pd_from_start), .rst(rst_from_start), .rq_load(rq_load), .rq_data(rq_data), .dout(dout),
        .nh(nh_from_start), .valid(valid_from_start), .rq(rq_from_start), .rq_valid(rq_valid_from_start));

    always begin
        #(HALF_PERIOD);
        if (clock_running)
            clk = ~clk;
    end

    // count unknown or floating output bits
    function automatic int unknown_bits(input logic [15:0] outputs);
        int total = 0;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                total++;
        return total;
    endfunction

    // sample every output on a fine grid once its reset has been applied
    always begin
        #(SAMPLE_STEP);
        if (checking_rq && !checking) begin
            samples++;
            if (unknown_bits({rq, rq_valid}) > 0) begin
                unknown_outputs += unknown_bits({rq, rq_valid});
                $display("UNKNOWN at %0.3f ns: rq = %b, rq_valid = %b after RST", $realtime, rq, rq_valid);
            end
        end
        if (checking) begin
            samples++;
            if (unknown_bits({nh, valid, rq, rq_valid}) > 0) begin
                unknown_outputs += unknown_bits({nh, valid, rq, rq_valid});
                $display("UNKNOWN at %0.3f ns: nh = %b, valid = %b, rq = %b, rq_valid = %b",
                         $realtime, nh, valid, rq, rq_valid);
            end
        end
        if (checking_from_start) begin
            samples++;
            if (unknown_bits({nh_from_start, valid_from_start, rq_from_start, rq_valid_from_start}) > 0) begin
                unknown_outputs += unknown_bits({nh_from_start, valid_from_start, rq_from_start, rq_valid_from_start});
                $display("UNKNOWN at %0.3f ns: nh = %b, valid = %b, rq = %b, rq_valid = %b with PD and RST high from time zero",
                         $realtime, nh_from_start, valid_from_start, rq_from_start, rq_valid_from_start);
            end
        end
    end

    // drive random decisions after each rising edge while PD is low
    always @(posedge clk) begin
        #3;
        if (!pd)
            dout = 31'($random(seed));
    end

    // set PD on both instances
    task automatic set_pd(input logic level);
        pd = level;
        pd_from_start = level;
    endtask

    // set RST on both instances
    task automatic set_rst(input logic level);
        rst = level;
        rst_from_start = level;
    endtask

    // load a random table after the rising edges, cut short where asked
    task automatic load_random(input int bits);
        for (int index = 0; index < bits; index++) begin
            @(posedge clk);
            #3;
            rq_load = 1'b1;
            rq_data = 1'($random(seed));
        end
        @(posedge clk);
        #3;
        rq_load = 1'b0;
        rq_data = 'x;
    endtask

    // drive the decisions as in power-down, unknown or floating
    task automatic power_down_inputs(input logic floating);
        dout = floating ? 'z : 'x;
    endtask

    initial begin
        $display("reset test: VALID_CYCLES = %0d, seed %0d", VALID_CYCLES, SEED);

        // assert RST, then PD, with the clock stopped and the decisions unknown
        $display("reset test: RST asserted from unknown, clock stopped");
        #3;
        rst = 1'b1;
        #0.1;
        checking_rq = 1'b1;
        #20;
        $display("reset test: PD asserted from unknown, clock stopped");
        pd = 1'b1;
        #0.1;
        checking = 1'b1;
        #50;

        // start the clock in power-down with floating decisions
        $display("reset test: clock started in power-down");
        power_down_inputs(1'b1);
        clock_running = 1'b1;
        @(posedge clk);
        #0.1;
        checking_from_start = 1'b1;
        repeat (4) @(posedge clk);

        // release RST and PD, run past VALID and load a whole table
        $display("reset test: RST and PD released");
        #4.1;
        set_rst(1'b0);
        set_pd(1'b0);
        dout = 31'($random(seed));
        repeat (VALID_CYCLES + 6) @(posedge clk);
        $display("reset test: whole table loaded");
        load_random(32 * 9);
        repeat (4) @(posedge clk);
        #1;
        // Count a table that never turns valid as two unknown outputs, because RQ would then go unchecked.
        if (rq_valid !== 1'b1 || rq_valid_from_start !== 1'b1) begin
            unknown_outputs += 2;
            $display("FAIL at %0.3f ns: rq_valid = %b and %b after a whole load", $realtime, rq_valid,
                     rq_valid_from_start);
        end

        // assert PD mid-stream at several phases with the clock running
        $display("reset test: PD asserted mid-stream");
        for (int phase = 0; phase < 8; phase++) begin
            @(posedge clk);
            #(0.7 + phase * 2.5);
            set_pd(1'b1);
            power_down_inputs(phase % 2 == 0);
            repeat (3) @(posedge clk);
            #(1.3 + phase * 2.1);
            set_pd(1'b0);
            dout = 31'($random(seed));
            repeat (VALID_CYCLES + 4) @(posedge clk);
        end

        // assert RST mid-stream and in the middle of a load
        $display("reset test: RST asserted mid-stream");
        @(posedge clk);
        #6.3;
        set_rst(1'b1);
        repeat (2) @(posedge clk);
        #2.9;
        set_rst(1'b0);
        fork
            load_random(32 * 9);
            begin
                repeat (120) @(posedge clk);
                #11.7;
                set_rst(1'b1);
                #3.1;
                set_rst(1'b0);
            end
        join
        load_random(32 * 9);
        repeat (4) @(posedge clk);

        // stop a load with PD and the clock stopped
        $display("reset test: load stopped by PD with the clock stopped");
        fork
            load_random(32 * 9);
            begin
                repeat (100) @(posedge clk);
                #5;
                clock_running = 1'b0;
                #20;
                set_pd(1'b1);
                power_down_inputs(1'b1);
            end
        join_any
        disable fork;
        rq_load = 1'b0;
        rq_data = 'x;
        #100;
        set_pd(1'b0);
        dout = 31'($random(seed));
        #40;
        clock_running = 1'b1;
        repeat (VALID_CYCLES + 6) @(posedge clk);
        load_random(32 * 9);
        repeat (4) @(posedge clk);

        // assert PD with the clock stopped high, then low
        $display("reset test: PD asserted with the clock stopped");
        @(posedge clk);
        #1;
        clock_running = 1'b0;
        #30;
        set_pd(1'b1);
        power_down_inputs(1'b0);
        #100;
        clk = 1'b0;
        #100;

        // release PD with the clock stopped, then start it again
        $display("reset test: PD released with the clock stopped");
        set_pd(1'b0);
        dout = 31'($random(seed));
        #100;
        clock_running = 1'b1;
        repeat (VALID_CYCLES + 6) @(posedge clk);
        #1;
        set_pd(1'b1);
        #50;

        $display("reset test: %0d samples checked", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end
endmodule
