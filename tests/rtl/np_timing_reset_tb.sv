`timescale 1ns / 1ps

// Reset test of np_timing: unknown inputs under reset, then a count of unknown outputs
module np_timing_reset_tb;

    logic        clk = 1'bx;
    logic        rst_n = 1'bx;
    logic        fire = 1'bx;
    logic [11:0] start = 'x;
    logic [4:0]  pw = 'x;
    logic [4:0]  rzw = 'x;
    logic [5:0]  ncyc = 'x;
    logic        sleep_req = 1'bx;
    logic        up, down, rzp, rzn, tx, sleep;
    wire  [5:0]  outputs = {up, down, rzp, rzn, tx, sleep};

    np_timing dut (.*);

    // 150 MHz once running; unknown until then
    bit running = 1'b0;
    always begin
        #3.333;
        if (running) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    end

    // every output bit that is ever unknown while sampled
    logic [5:0] unknown_bits = '0;
    bit sampling = 1'b0;
    int samples = 0;

    always @(negedge clk) begin
        if (sampling) begin
            samples++;
            for (int b = 0; b < 6; b++)
                if ($isunknown(outputs[b])) unknown_bits[b] = 1'b1;
        end
    end

    task automatic sample_now();
        samples++;
        for (int b = 0; b < 6; b++)
            if ($isunknown(outputs[b])) unknown_bits[b] = 1'b1;
    endtask

    task automatic inputs_unknown();
        fire = 1'bx;
        start = 'x;
        pw = 'x;
        rzw = 'x;
        ncyc = 'x;
        sleep_req = 1'bx;
    endtask

    task automatic inputs_known(input int seed);
        fire = seed[0];
        start = 12'(seed * 37);
        pw = 5'(seed * 5);
        rzw = 5'(seed * 3);
        ncyc = 6'(seed * 7);
        sleep_req = seed[1];
    endtask

    task automatic release_and_watch(input int clocks);
        @(negedge clk);
        rst_n = 1'b1;
        sampling = 1'b1;
        repeat (clocks) @(negedge clk);
        sampling = 1'b0;
    endtask

    initial begin
        // reset asserted with every input unknown and no clock
        #1;
        rst_n = 1'b0;
        #1;
        sample_now();

        // unknown clock edges under reset
        repeat (4) begin
            #2 clk = 1'b0;
            #2 clk = 1'bx;
            #2 clk = 1'b1;
            #2 clk = 1'bx;
        end
        sample_now();

        // running clock under reset, inputs unknown, then known, then unknown again
        clk = 1'b0;
        running = 1'b1;
        sampling = 1'b1;
        repeat (8) @(negedge clk);
        for (int seed = 0; seed < 16; seed++) begin
            inputs_known(seed);
            @(negedge clk);
        end
        inputs_unknown();
        repeat (8) @(negedge clk);

        // release with fire and sleep_req low and the configuration still unknown
        fire = 1'b0;
        sleep_req = 1'b0;
        release_and_watch(300);

        // reset again, then release with every input known and a burst fired
        @(negedge clk);
        rst_n = 1'b0;
        inputs_unknown();
        repeat (8) @(negedge clk);
        fire = 1'b0;
        sleep_req = 1'b0;
        start = 12'd4;
        pw = 5'd5;
        rzw = 5'd5;
        ncyc = 6'd2;
        release_and_watch(280);
        fire = 1'b1;
        sampling = 1'b1;
        @(negedge clk);
        fire = 1'b0;
        repeat (80) @(negedge clk);
        sampling = 1'b0;

        // reset asserted in that state, and out of sleep with the pin raised
        rst_n = 1'b0;
        #1;
        sample_now();
        sleep_req = 1'b1;
        release_and_watch(40);

        $display("samples = %0d", samples);
        $display("unknown_bits = %b", unknown_bits);
        $display("unknown_outputs = %0d", $countones(unknown_bits));

        // make test-rtl stops here; the logic bench reads the count instead
        if (unknown_bits != '0 && $test$plusargs("fail_on_unknown"))
            $fatal(1, "np_timing_reset_tb: unknown outputs after reset");
        $finish;
    end

    initial begin
        #100000;
        $display("reset test timed out");
        $fatal(1, "np_timing_reset_tb timed out");
    end

endmodule
