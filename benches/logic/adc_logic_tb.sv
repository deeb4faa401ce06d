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
    localparam int CYCLE_LIMIT = 32768;
    localparam int TABLE_BITS = 32 * 9;
    // codes of known_rq that ask for RQ_VALID low and RQ zero, or for no check
    localparam int RQ_OFF = 1000;
    localparam int RQ_ANY = 1001;

    logic clk = 1'b0;
    logic clock_running = 1'b1;
    logic pd = 1'b1;
    logic rst = 1'b1;
    logic rq_load = 1'b0;
    logic rq_data = 1'b0;
    logic [30:0] dout = '0;
    logic [4:0] nh, model_nh;
    logic valid, model_valid;
    logic [8:0] rq, model_rq;
    logic rq_valid, model_rq_valid;

    int failures = 0;
    int cycle = 0;
    int known_count [0:CYCLE_LIMIT-1];
    int known_rq [0:CYCLE_LIMIT-1];
    bit rq_off = 1'b0;
    bit table_known = 1'b0;
    logic [31:0][8:0] expected;
    logic [31:0][8:0] table_a;
    logic [31:0][8:0] table_b;
    // A load of 800 bits would wrap a 9-bit count back to a whole table.
    int cut_bits [5] = '{1, 100, 287, TABLE_BITS + 1, TABLE_BITS + 512};
    bit random_data = 1'b1;
    int seed = SEED;

    adc_logic #(.VALID_CYCLES(VALID_CYCLES)) dut (
        .clk(clk), .pd(pd), .rst(rst), .rq_load(rq_load), .rq_data(rq_data), .dout(dout),
        .nh(nh), .valid(valid), .rq(rq), .rq_valid(rq_valid));

    adc_logic_model #(.VALID_CYCLES(VALID_CYCLES)) model (
        .clk(clk), .pd(pd), .rst(rst), .rq_load(rq_load), .rq_data(rq_data), .dout(dout),
        .nh(model_nh), .valid(model_valid), .rq(model_rq), .rq_valid(model_rq_valid));

    // stop the clock low when asked
    always #(PERIOD / 2)
        if (clock_running || clk)
            clk = ~clk;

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
        bit model_differs, count_differs, rq_differs;

        cycle = cycle + 1;
        if (cycle >= CYCLE_LIMIT) begin
            fail("cycle limit reached");
            $display("failures = %0d", failures);
            $finish;
        end

        #1;
        model_differs = {nh, valid, rq, rq_valid} !== {model_nh, model_valid, model_rq, model_rq_valid};
        count_differs = known_count[cycle] >= 0 && nh !== 5'(known_count[cycle]);
        if (rq_off || known_rq[cycle] == RQ_OFF)
            rq_differs = {rq, rq_valid} !== 10'b0;
        else if (known_rq[cycle] != RQ_ANY)
            rq_differs = {rq, rq_valid} !== {9'(known_rq[cycle]), 1'b1};
        else
            rq_differs = 1'b0;
        if (model_differs)
            note($sformatf("nh = %0d, valid = %b, rq = %0d, rq_valid = %b, model nh = %0d, valid = %b, rq = %0d, rq_valid = %b",
                           nh, valid, $signed(rq), rq_valid, model_nh, model_valid, $signed(model_rq), model_rq_valid));
        if (count_differs)
            note($sformatf("nh = %0d, known count %0d", nh, known_count[cycle]));
        if (rq_differs && (rq_off || known_rq[cycle] == RQ_OFF))
            note($sformatf("rq = %0d, rq_valid = %b, expected no valid code", $signed(rq), rq_valid));
        else if (rq_differs)
            note($sformatf("rq = %0d, rq_valid = %b, expected %0d", $signed(rq), rq_valid, known_rq[cycle]));
        if (model_differs || count_differs || rq_differs)
            failures++;
    end

    // check the asynchronous clear
    always @(posedge pd) begin
        #0.1;
        if ({nh, valid, rq, rq_valid} !== 16'b0)
            fail($sformatf("nh = %0d, valid = %b, rq = %0d, rq_valid = %b, 0.1 ns after PD rose", nh, valid, rq, rq_valid));
        if ({nh, valid, rq, rq_valid} !== {model_nh, model_valid, model_rq, model_rq_valid})
            fail($sformatf("nh = %0d, valid = %b, rq = %0d, rq_valid = %b after PD, model nh = %0d, valid = %b",
                           nh, valid, rq, rq_valid, model_nh, model_valid));
    end

    // check the clear of the re-quantizer on RST
    always @(posedge rst) begin
        #0.1;
        if ({rq, rq_valid} !== 10'b0)
            fail($sformatf("rq = %0d, rq_valid = %b, 0.1 ns after RST rose", rq, rq_valid));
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
        if (count >= 0 && table_known && cycle + 3 < CYCLE_LIMIT)
            known_rq[cycle + 3] = $signed(expected[count]);
    endtask

    // shift bits of a table in after the rising edges, entry 0 first and each entry MSB first
    // Bits past a whole table repeat it from entry 0. The count of the previous cycle meets the table
    // one cycle after RQ_LOAD is seen low, so the first valid code is checked on that edge.
    task automatic load_table(input logic [31:0][8:0] entries, input int bits, input bit whole);
        logic [TABLE_BITS-1:0] flat;
        flat = entries;
        table_known = 1'b0;
        @(posedge clk);
        #(DOUT_DELAY);
        for (int index = 0; index < bits; index++) begin
            rq_load = 1'b1;
            rq_off = 1'b1;
            rq_data = flat[9 * ((index / 9) % 32) + 8 - index % 9];
            @(posedge clk);
            #(DOUT_DELAY);
        end
        rq_load = 1'b0;
        rq_data = 1'b0;
        @(posedge clk);
        if (whole) begin
            #1;
            rq_off = 1'b0;
            expected = entries;
            @(posedge clk);
            #1;
            if (valid !== 1'b1 || rq_valid !== 1'b1)
                fail($sformatf("valid = %b, rq_valid = %b two edges after a whole load", valid, rq_valid));
            table_known = 1'b1;
        end
    endtask

    // check every count against the table, as thermometer words both ways
    task automatic sweep_counts();
        for (int count = 0; count <= 31; count++) begin
            present(31'((64'(1) << count) - 1), count);
            present(~31'((64'(1) << (31 - count)) - 1), count);
        end
        repeat (3) present('0, 0);
        repeat (3) @(posedge clk);
    endtask

    // hold RQ_VALID low over cycles of random decisions
    task automatic expect_off(input int cycles, input string after);
        $display("logic bench: no valid code after %s", after);
        random_data = 1'b1;
        rq_off = 1'b1;
        repeat (cycles) @(posedge clk);
        #1;
        if (valid !== 1'b1)
            fail($sformatf("valid = %b while checking for no valid code after %s", valid, after));
        rq_off = 1'b0;
        random_data = 1'b0;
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

    // check that RQ_VALID rises exactly one edge after VALID
    task automatic check_rq_valid_after_valid();
        int valid_edge = -1;
        int rq_valid_edge = -1;
        for (int edge_index = 0; edge_index < VALID_CYCLES + 8; edge_index++) begin
            @(posedge clk);
            #0.5;
            if (valid === 1'b1 && valid_edge < 0)
                valid_edge = edge_index;
            if (rq_valid === 1'b1 && rq_valid_edge < 0)
                rq_valid_edge = edge_index;
        end
        if (valid_edge < 0 || rq_valid_edge != valid_edge + 1)
            fail($sformatf("rq_valid rose at edge %0d and valid at edge %0d after power-down", rq_valid_edge, valid_edge));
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

        for (int index = 0; index < CYCLE_LIMIT; index++) begin
            known_count[index] = -1;
            known_rq[index] = RQ_ANY;
        end

        // Table A runs from -256 at count 0 to +255 at count 31 and table B the other way round, and
        // neighbouring entries and the two tables differ at every count.
        for (int entry = 0; entry < 32; entry++) begin
            table_a[entry] = 9'(entry == 0 ? -256 : entry == 31 ? 255 : 16 * entry - 240);
            table_b[entry] = 9'(entry == 0 ? 255 : entry == 31 ? -256 : 200 - 13 * entry);
        end

        // start in power-down and reset the re-quantizer
        $display("logic bench: VALID_CYCLES = %0d, seed %0d", VALID_CYCLES, SEED);
        repeat (2) @(posedge clk);
        #7.3;
        rst = 1'b0;
        @(posedge clk);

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

        // load the table while converting, then check every count
        $display("logic bench: whole load of table A during conversion");
        repeat (4) @(posedge clk);
        load_table(table_a, TABLE_BITS, 1'b1);
        random_data = 1'b0;
        $display("logic bench: every count through table A");
        sweep_counts();

        // cut a reload short or make it too long after a whole load
        foreach (cut_bits[index]) begin
            int bits;
            bits = cut_bits[index];
            $display("logic bench: whole load of table %s, then a load of %0d bits", index % 2 ? "A" : "B", bits);
            load_table(index % 2 ? table_a : table_b, TABLE_BITS, 1'b1);
            sweep_counts();
            load_table(index % 2 ? table_b : table_a, bits, 1'b0);
            expect_off(20, $sformatf("a load of %0d bits", bits));
        end

        // stop a reload with PD and the clock stopped, and release PD before the clock starts again
        $display("logic bench: reload stopped after 100 bits by PD with the clock stopped");
        load_table(table_a, TABLE_BITS, 1'b1);
        sweep_counts();
        fork
            load_table(table_b, TABLE_BITS, 1'b0);
            begin
                repeat (101) @(posedge clk);
                #(DOUT_DELAY + 1.0);
                clock_running = 1'b0;
                @(negedge clk);
                #5;
                pd = 1'b1;
            end
        join_any
        disable fork;
        rq_load = 1'b0;
        rq_data = 1'b0;
        #200;
        pd = 1'b0;
        #100;
        clock_running = 1'b1;
        repeat (VALID_CYCLES + 3) @(posedge clk);
        expect_off(20, "a reload stopped by PD");
        load_table(table_b, TABLE_BITS, 1'b1);
        sweep_counts();

        // reset in the middle of a reload and during conversion
        $display("logic bench: RST in the middle of a reload");
        fork
            load_table(table_a, TABLE_BITS, 1'b0);
            begin
                repeat (151) @(posedge clk);
                #7.9;
                rst = 1'b1;
                #4.2;
                rst = 1'b0;
            end
        join
        expect_off(20, "RST in the middle of a reload");
        load_table(table_a, TABLE_BITS, 1'b1);
        sweep_counts();
        $display("logic bench: RST during conversion");
        table_known = 1'b0;
        @(posedge clk);
        #13.1;
        rst = 1'b1;
        @(posedge clk);
        #2.2;
        rst = 1'b0;
        expect_off(20, "RST during conversion");
        load_table(table_b, TABLE_BITS, 1'b1);
        sweep_counts();

        // keep the table through power-down, with the clock running and stopped
        $display("logic bench: table B kept through power-down");
        @(posedge clk);
        #4.4;
        pd = 1'b1;
        repeat (3) @(posedge clk);
        #6.1;
        pd = 1'b0;
        check_rq_valid_after_valid();
        sweep_counts();
        @(posedge clk);
        #2.5;
        clock_running = 1'b0;
        @(negedge clk);
        #3;
        pd = 1'b1;
        #300;
        pd = 1'b0;
        #50;
        clock_running = 1'b1;
        check_rq_valid_after_valid();
        sweep_counts();

        repeat (2) @(posedge clk);
        #2;
        $display("logic bench: %0d cycles checked", cycle);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
