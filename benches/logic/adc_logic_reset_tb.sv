// ADC logic reset test

`timescale 1ns / 1ps

module adc_logic_reset_tb;
    parameter int VALID_CYCLES = 5;
    parameter int SEED = 11;

    localparam realtime HALF_PERIOD = 10.0;
    localparam realtime SAMPLE_STEP = 0.25;

    // The first instance sees PD rise from unknown with the clock stopped. The second starts with PD
    // high from time zero and no edge on it, as in the co-simulation, so only a clock edge clears it.
    logic clk = 1'b0;
    logic clock_running = 1'b0;
    logic pd;
    logic pd_from_start = 1'b1;
    logic [30:0] dout = 'x;
    logic [4:0] nh, nh_from_start;
    logic valid, valid_from_start;

    bit checking = 1'b0;
    bit checking_from_start = 1'b0;
    int unknown_outputs = 0;
    int samples = 0;
    int seed = SEED;

    adc_logic #(.VALID_CYCLES(VALID_CYCLES)) dut (
        .clk(clk), .pd(pd), .dout(dout), .nh(nh), .valid(valid));

    adc_logic #(.VALID_CYCLES(VALID_CYCLES)) dut_from_start (
        .clk(clk), .pd(pd_from_start), .dout(dout), .nh(nh_from_start), .valid(valid_from_start));

    always begin
        #(HALF_PERIOD);
        if (clock_running)
            clk = ~clk;
    end

    // count unknown or floating output bits
    function automatic int unknown_bits(input logic [5:0] outputs);
        int total = 0;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                total++;
        return total;
    endfunction

    // sample every output on a fine grid once its reset has been applied
    always begin
        #(SAMPLE_STEP);
        if (checking) begin
            samples++;
            if (unknown_bits({nh, valid}) > 0) begin
                unknown_outputs += unknown_bits({nh, valid});
                $display("UNKNOWN at %0.3f ns: nh = %b, valid = %b", $realtime, nh, valid);
            end
        end
        if (checking_from_start) begin
            samples++;
            if (unknown_bits({nh_from_start, valid_from_start}) > 0) begin
                unknown_outputs += unknown_bits({nh_from_start, valid_from_start});
                $display("UNKNOWN at %0.3f ns: nh = %b, valid = %b with PD high from time zero",
                         $realtime, nh_from_start, valid_from_start);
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

    // drive the decisions as in power-down, unknown or floating
    task automatic power_down_inputs(input logic floating);
        dout = floating ? 'z : 'x;
    endtask

    initial begin
        $display("reset test: VALID_CYCLES = %0d, seed %0d", VALID_CYCLES, SEED);

        // assert PD with the clock stopped and the decisions unknown
        $display("reset test: PD asserted from unknown, clock stopped");
        #5;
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

        // release PD and run past VALID
        $display("reset test: PD released");
        #4.1;
        set_pd(1'b0);
        dout = 31'($random(seed));
        repeat (VALID_CYCLES + 6) @(posedge clk);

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
