// ADC logic testbench

`timescale 1ns / 1ps

module adc_logic_tb;
    parameter int VALID_CYCLES = 5;
    parameter int RANDOM_WORDS = 2000;
    parameter int SEED = 7;

    localparam realtime PERIOD = 20.0;
    localparam realtime DOUT_DELAY = 3.0;
    localparam realtime LATENCY = 30.0;
    localparam realtime PHASE_STEP = 0.25;
    localparam int PHASES = 80;
    localparam int CYCLE_LIMIT = 16384;

    logic clk = 1'b0;
    logic pd = 1'b1;
    logic [30:0] dout = '0;
    logic [4:0] nh, model_nh;
    logic valid, model_valid;

    int failures = 0;
    int cycle = 0;
    int known_count [0:CYCLE_LIMIT-1];
    bit random_data = 1'b1;
    int seed = SEED;

    adc_logic #(.VALID_CYCLES(VALID_CYCLES)) dut (
        .clk(clk), .pd(pd), .dout(dout), .nh(nh), .valid(valid));

    adc_logic_model #(.VALID_CYCLES(VALID_CYCLES)) model (
        .clk(clk), .pd(pd), .dout(dout), .nh(model_nh), .valid(model_valid));

    always #(PERIOD / 2) clk = ~clk;

    // report one failure
    task automatic note(input string what);
        $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    task automatic fail(input string what);
        failures++;
        note(what);
    endtask

    // compare with the model after every rising edge
    always @(posedge clk) begin
        bit model_differs, count_differs;

        cycle = cycle + 1;
        if (cycle >= CYCLE_LIMIT) begin
            fail("cycle limit reached");
            $display("failures = %0d", failures);
            $finish;
        end

        #1;
        model_differs = {nh, valid} !== {model_nh, model_valid};
        count_differs = known_count[cycle] >= 0 && nh !== 5'(known_count[cycle]);
        if (model_differs)
            note($sformatf("nh = %0d, valid = %b, model nh = %0d, valid = %b", nh, valid, model_nh, model_valid));
        if (count_differs)
            note($sformatf("nh = %0d, known count %0d", nh, known_count[cycle]));
        if (model_differs || count_differs)
            failures++;
    end

    // check the asynchronous clear
    always @(posedge pd) begin
        #0.1;
        if ({nh, valid} !== 6'b0)
            fail($sformatf("nh = %0d, valid = %b, 0.1 ns after PD rose", nh, valid));
        if ({nh, valid} !== {model_nh, model_valid})
            fail($sformatf("nh = %0d, valid = %b after PD, model nh = %0d, valid = %b", nh, valid, model_nh, model_valid));
    end

    // drive random decisions while the control steps run
    always @(posedge clk)
        if (random_data) begin
            #(DOUT_DELAY);
            dout = 31'($random(seed));
        end

    // present one word after the next rising edge, with its count where it is known
    task automatic present(input logic [30:0] word, input int count);
        @(posedge clk);
        #(DOUT_DELAY);
        dout = word;
        if (count >= 0 && cycle + 2 < CYCLE_LIMIT)
            known_count[cycle + 2] = count;
    endtask

    // release PD at a phase after a rising edge and check when VALID rises
    task automatic release_at(input realtime phase);
        realtime release_time, valid_time;
        int edge_index;

        @(posedge clk);
        #(phase);
        pd = 1'b0;
        release_time = $realtime;
        valid_time = -1.0;
        for (edge_index = 1; edge_index <= VALID_CYCLES + 4; edge_index++) begin
            @(posedge clk);
            #0.5;
            if (valid !== (edge_index >= VALID_CYCLES + 2))
                fail($sformatf("valid = %b at rising edge %0d after the release at phase %0.3f ns",
                               valid, edge_index, phase));
            if (valid === 1'b1 && valid_time < 0.0)
                valid_time = $realtime - 0.5;
        end
        if (valid_time - release_time <= (VALID_CYCLES + 1) * PERIOD
                || valid_time - release_time > (VALID_CYCLES + 2) * PERIOD)
            fail($sformatf("VALID rose %0.3f ns after the release at phase %0.3f ns",
                           valid_time - release_time, phase));
    endtask

    // count the high bits of a word
    function automatic int ones(input logic [30:0] word);
        int total = 0;
        for (int bit_index = 0; bit_index < 31; bit_index++)
            total += word[bit_index];
        return total;
    endfunction

    initial begin
        int first, second, count;
        realtime capture_time;

        for (int index = 0; index < CYCLE_LIMIT; index++)
            known_count[index] = -1;

        // start in power-down
        $display("logic bench: VALID_CYCLES = %0d, seed %0d", VALID_CYCLES, SEED);
        repeat (3) @(posedge clk);

        // sweep the PD release and the PD assertion over the clock period
        $display("logic bench: PD release and assertion at %0d phases", PHASES);
        for (int phase = 0; phase < PHASES; phase++) begin
            release_at(PHASE_STEP / 2 + phase * PHASE_STEP);
            @(posedge clk);
            #(PHASE_STEP / 2 + ((phase * 37) % PHASES) * PHASE_STEP);
            pd = 1'b1;
            repeat (2) @(posedge clk);
        end

        // release PD after pulses shorter than a cycle
        $display("logic bench: short PD pulses");
        for (int pulse = 0; pulse < 8; pulse++) begin
            release_at(PHASE_STEP / 2 + pulse * 2.5);
            @(posedge clk);
            #(1.0 + pulse * 2.3);
            pd = 1'b1;
            #(0.3 + pulse * 2.4);
            pd = 1'b0;
            repeat (VALID_CYCLES + 4) @(posedge clk);
            #1;
            if (valid !== 1'b1)
                fail($sformatf("valid = %b after a PD pulse of %0.3f ns", valid, 0.3 + pulse * 2.4));
            pd = 1'b1;
            repeat (2) @(posedge clk);
        end

        // run every pattern class with VALID high
        release_at(PHASE_STEP / 2);
        @(posedge clk);
        random_data = 1'b0;

        $display("logic bench: 1.5-cycle latency");
        repeat (3) present('0, 0);
        @(negedge clk);
        capture_time = $realtime;
        @(posedge clk);
        #(DOUT_DELAY);
        dout = '1;
        @(posedge clk);
        #(DOUT_DELAY);
        dout = '0;
        #(capture_time + PERIOD + LATENCY - 0.5 - $realtime);
        if (nh !== 5'd0)
            fail($sformatf("nh = %0d half a nanosecond before the all-ones count is due", nh));
        #1.0;
        if (nh !== 5'd31)
            fail($sformatf("nh = %0d half a nanosecond after the all-ones count is due", nh));
        #(PERIOD);
        if (nh !== 5'd0)
            fail($sformatf("nh = %0d one cycle after the all-ones count", nh));

        $display("logic bench: all zero, all one, single bits and single zeros");
        present('0, 0);
        present('1, 31);
        for (int bit_index = 0; bit_index < 31; bit_index++)
            present(31'(1) << bit_index, 1);
        for (int bit_index = 0; bit_index < 31; bit_index++)
            present(~(31'(1) << bit_index), 30);

        $display("logic bench: every pair of bits");
        for (first = 0; first < 31; first++)
            for (second = first + 1; second < 31; second++)
                present((31'(1) << first) | (31'(1) << second), 2);

        $display("logic bench: every count as a thermometer word, both ways");
        for (count = 0; count <= 31; count++) begin
            present(31'((64'(1) << count) - 1), count);
            present(~31'((64'(1) << (31 - count)) - 1), count);
        end

        $display("logic bench: %0d random words", RANDOM_WORDS);
        for (int word_index = 0; word_index < RANDOM_WORDS; word_index++) begin
            logic [30:0] word;
            word = 31'($random(seed));
            present(word, ones(word));
        end
        repeat (3) present('0, 0);

        // assert PD in the middle of the stream
        $display("logic bench: PD asserted mid-stream");
        random_data = 1'b1;
        for (int phase = 0; phase < PHASES; phase += 7) begin
            repeat (3) @(posedge clk);
            #(PHASE_STEP / 2 + phase * PHASE_STEP);
            pd = 1'b1;
            repeat (2) @(posedge clk);
            release_at(PHASE_STEP / 2 + ((phase * 13) % PHASES) * PHASE_STEP);
        end

        repeat (2) @(posedge clk);
        #2;
        $display("logic bench: %0d cycles checked", cycle);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
