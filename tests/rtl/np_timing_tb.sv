`timescale 1ns / 1ps

// Self-checking Icarus testbench for np_timing
module np_timing_tb;

    localparam logic [5:0] OFF    = 6'b000010;
    localparam logic [5:0] UP     = 6'b100010;
    localparam logic [5:0] DOWN   = 6'b010010;
    localparam logic [5:0] RZP    = 6'b001010;
    localparam logic [5:0] RZN    = 6'b000110;
    localparam logic [5:0] BOTH   = 6'b001110;
    localparam logic [5:0] LISTEN = 6'b001100;
    localparam logic [5:0] ASLEEP = 6'b000011;

    // clocks added to every start count while RZP's gate falls
    localparam int SETTLE = 12;

    // clocks of the reset and sleep_req synchronizers, after the edge that first samples the pin
    localparam int SYNC = 2;
    localparam real PERIOD = 6.666;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        fire = 1'b0;
    logic [11:0] start = 12'd20;
    logic [4:0]  pw = 5'd5;
    logic [4:0]  rzw = 5'd5;
    logic [5:0]  ncyc = 6'd4;
    logic        sleep_req = 1'b0;
    logic        up, down, rzp, rzn, tx, sleep;
    wire  [5:0]  outputs = {up, down, rzp, rzn, tx, sleep};

    np_timing dut (.*);

    // 150 MHz
    always #3.333 clk = ~clk;

    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string name);
        if (ok) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    // monitors, sampled mid-cycle
    int unknowns = 0;
    int overlaps = 0;
    int dead_misses = 0;
    int pair_moves = 0;
    int sleep_faults = 0;
    int drive_faults = 0;
    bit armed = 1'b0;
    bit reset_seen = 1'b0;
    int previous_group = 0;
    logic [5:0] previous = ASLEEP;

    function automatic int group_of(input logic [5:0] value);
        int groups = 0;
        int result = 0;
        if (value[5]) begin groups++; result = 1; end
        if (value[4]) begin groups++; result = 2; end
        if (value[3] || value[2]) begin groups++; result = 3; end
        return (groups > 1) ? -1 : result;
    endfunction

    always @(negedge rst_n) begin
        armed = 1'b1;
        reset_seen = 1'b1;
        #0.1;
        if ($isunknown(outputs) || outputs != ASLEEP) unknowns++;
    end

    always @(negedge clk) begin
        if (armed) begin
            int group;
            if ($isunknown(outputs)) unknowns++;
            group = group_of(outputs);
            if (group < 0) overlaps++;
            if (outputs[0] && outputs != ASLEEP) sleep_faults++;
            if ((up || down) && !tx) drive_faults++;
            if (!reset_seen && rst_n) begin
                if (group > 0 && previous_group > 0 && group != previous_group) dead_misses++;
                if (outputs[3:2] != previous[3:2] && !(tx && previous[1])) pair_moves++;
            end
            reset_seen = !rst_n;
            previous = outputs;
            previous_group = group;
        end
    end

    // gated clock
    // The gate may stay closed only on a clock at which no gated register would change.
    int gated_edges = 0;
    int held_changes = 0;

    always @(posedge dut.gated_clk) gated_edges++;

    always @(posedge clk) begin
        if (rst_n === 1'b1 && dut.reset_n === 1'b1 && dut.enable === 1'b0
            && {dut.state_next, dut.phase_next, dut.count_next, dut.slot_next, dut.cycles_next,
                dut.cold_next, dut.pending_next, dut.start_next, dut.pw_next, dut.rzw_next,
                dut.ncyc_next, dut.commands}
               !== {dut.state, dut.phase, dut.count, dut.slot, dut.cycles, dut.cold, dut.pending,
                    dut.start_q, dut.pw_q, dut.rzw_q, dut.ncyc_q, outputs})
            held_changes++;
    end

    // Expected commands i clocks after the pairs are commanded off.
    function automatic logic [5:0] burst_expect(input int i, input int first, input int width,
                                                input int rz, input int count);
        int period, finish, m, dead, r;
        period = rz ? 2 * (width + rz) : 2 * width;
        finish = first + count * period;
        if (i < first) return OFF;
        if (i < finish) begin
            m = (i - first) % period;
            if (m < width) return (m == 0) ? OFF : UP;
            if (rz && m < width + rz) return (m == width) ? OFF : RZP;
            if (m < 2 * width + rz) return (m == width + rz) ? OFF : DOWN;
            return (m == 2 * width + rz) ? OFF : RZN;
        end
        r = i - finish;
        if (rz == 0) begin
            if (r == 0) return OFF;
            r = r - 1;
        end
        return return_expect(r);
    endfunction

    function automatic logic [5:0] return_expect(input int r);
        if (r < 5) return RZN;
        if (r < 12) return BOTH;
        return LISTEN;
    endfunction

    // trace of the commands, one sample per clock
    logic [5:0] trace [0:8191];

    // A fire raised before the call is dropped after the first clock. fire_on pulses it again
    // for the clock after that sample.
    task automatic capture(input int samples, input int fire_on = -1);
        for (int k = 0; k < samples; k++) begin
            @(negedge clk);
            trace[k] = outputs;
            fire = (k == fire_on);
        end
    endtask

    function automatic int mismatch(input int from, input int samples, input int offset,
                                    input int first, input int width, input int rz,
                                    input int count);
        for (int k = from; k < from + samples; k++) begin
            if (trace[k] !== burst_expect(k - offset, first, width, rz, count)) begin
                $display("  clock %0d: got %b, expected %b", k, trace[k],
                         burst_expect(k - offset, first, width, rz, count));
                return 1;
            end
        end
        return 0;
    endfunction

    function automatic bit all_equal(input int from, input int samples, input logic [5:0] value);
        for (int k = from; k < from + samples; k++)
            if (trace[k] !== value) begin
                $display("  clock %0d: got %b, expected %b", k, trace[k], value);
                return 1'b0;
            end
        return 1'b1;
    endfunction

    function automatic bit rises_every(input int samples, input int bit_index, input int spacing,
                                       input int pulses);
        int found = 0;
        int last = -1;
        for (int k = 1; k < samples; k++) begin
            if (trace[k][bit_index] && !trace[k - 1][bit_index]) begin
                if (last >= 0 && k - last != spacing) return 1'b0;
                last = k;
                found++;
            end
        end
        return found == pulses;
    endfunction

    function automatic int first_up(input int samples);
        for (int k = 0; k < samples; k++)
            if (trace[k] === UP) return k;
        return -1;
    endfunction

    // clocks with the gate settled closed, as a count of gated clock edges
    task automatic quiet(input int clocks, output int edges);
        int settled;
        capture(20);
        settled = gated_edges;
        capture(clocks);
        edges = gated_edges - settled;
    endtask

    // points of the clock period at which the asynchronous pins move
    real shares [6] = '{0.0, 0.1, 0.3, 0.5, 0.7, 0.9};

    // times of the rising clock edges and of the command changes that end a synchronizer's wait
    realtime edge_times [$];
    realtime sleep_fell = 0.0;
    realtime tx_rose = 0.0;

    always @(posedge clk) edge_times.push_back($realtime);
    always @(negedge sleep) sleep_fell = $realtime;
    always @(posedge tx) tx_rose = $realtime;

    function automatic int edges_between(input realtime first, input realtime last);
        int found = 0;
        foreach (edge_times[i])
            if (edge_times[i] >= first && edge_times[i] <= last) found++;
        return found;
    endfunction

    // A pin changed on a clock edge may be taken by that edge or the next one.
    function automatic bit synchronized(input realtime changed, input realtime acted, input bit on_edge);
        int edges = edges_between(changed, acted);
        if (edges == SYNC + 1 || (on_edge && edges == SYNC + 2)) return 1'b1;
        $display("  %0d clock edges from the pin at %0.3f ns to the change at %0.3f ns", edges, changed, acted);
        return 1'b0;
    endfunction

    // pin changes at a share of the clock period after a rising edge, or on the edge
    task automatic after_edge(input real share);
        @(posedge clk);
        if (share > 0.0) #(share * PERIOD);
    endtask

    // From the first clock that is not asleep: the hold, the return, then receive to the end.
    function automatic bit wakes_through(input int samples, input int hold);
        int first = -1;
        for (int k = 0; k < samples && first < 0; k++)
            if (trace[k] !== ASLEEP) first = k;
        if (first < SYNC || first > SYNC + 1) begin
            $display("  %0d clocks asleep after the pin", first);
            return 1'b0;
        end
        return all_equal(first, hold, OFF) && all_equal(first + hold, 5, RZN) && all_equal(first + hold + 5, 7, BOTH)
               && all_equal(first + hold + 12, samples - first - hold - 12, LISTEN);
    endfunction

    // Reset from receive, released at a point of the clock period with sleep_req as given; with
    // sleep_req high, it falls later at the same point of the period.
    task automatic reset_case(input real share, input bit asleep);
        string name;
        realtime changed;
        if (share > 0.0) name = $sformatf("reset released %0.1f of the period after the edge", share);
        else             name = "reset released on the clock edge";
        if (asleep) name = {name, ", sleep_req high"};
        else        name = {name, ", sleep_req low"};
        @(negedge clk);
        rst_n = 1'b0;
        sleep_req = asleep;
        repeat (3) @(negedge clk);
        after_edge(share);
        rst_n = 1'b1;
        changed = $realtime;
        if (!asleep) begin
            capture(300);
            check(wakes_through(300, 256) && synchronized(changed, sleep_fell, share == 0.0),
                  {name, ": 256-clock hold, return, receive"});
            return;
        end
        capture(40);
        check(all_equal(0, 40, ASLEEP), {name, ": asleep"});
        after_edge(share);
        sleep_req = 1'b0;
        changed = $realtime;
        capture(70);
        check(wakes_through(70, 32) && synchronized(changed, sleep_fell, share == 0.0),
              {name, ": at sleep_req's fall, 32-clock hold, return, receive"});
    endtask

    // sleep_req raised in receive and lowered again at a point of the clock period
    task automatic sleep_case(input real share);
        string name;
        realtime changed;
        if (share > 0.0) name = $sformatf("sleep_req moved %0.1f of the period after the edge", share);
        else             name = "sleep_req moved on the clock edge";
        capture(4);
        after_edge(share);
        sleep_req = 1'b1;
        changed = $realtime;
        capture(20);
        check((all_equal(0, SYNC, LISTEN) || all_equal(0, SYNC + 1, LISTEN)) && synchronized(changed, tx_rose, share == 0.0),
              {name, ": receive until the synchronizer passes it"});
        for (int k = 0; k < 20; k++)
            if (trace[k] !== LISTEN) begin
                check(trace[k] === BOTH && trace[k + 1] === OFF && all_equal(k + 2, 18 - k, ASLEEP),
                      {name, ": tx, pairs off, then sleep"});
                break;
            end
        after_edge(share);
        sleep_req = 1'b0;
        changed = $realtime;
        capture(70);
        check(wakes_through(70, 32) && synchronized(changed, sleep_fell, share == 0.0),
              {name, ": 32-clock hold, return, receive"});
    endtask

    // fire from receive with the pins as set, then trace the burst and its return
    task automatic fire_from_receive(input int samples);
        @(negedge clk);
        fire = 1'b1;
        capture(samples);
    endtask

    function automatic int burst_length(input int first, input int width, input int rz,
                                        input int count);
        return 1 + first + count * (rz ? 2 * (width + rz) : 2 * width) + (rz ? 12 : 13);
    endfunction

    task automatic burst_case(input string name, input int first, input int width, input int rz,
                              input int count);
        int length;
        start = first;
        pw = width;
        rzw = rz;
        ncyc = count;
        length = burst_length(first + SETTLE, width, rz, count);
        fire_from_receive(length + 8);
        check(trace[0] === BOTH && mismatch(1, length + 7, 1, first + SETTLE, width, rz, count) == 0,
              {name, ": command trace"});
    endtask

    // start counts of the gated-clock cases
    int starts [2] = '{0, 4095};

    initial begin
        int length;
        int edges;

        // reset and release
        #0.5;
        rst_n = 1'b0;
        #0.5;
        check(outputs === ASLEEP, "reset: sleep state, no unknown output");
        armed = 1'b1;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        capture(282);
        check(all_equal(0, SYNC, ASLEEP) && all_equal(SYNC, 256, OFF),
              "reset release: 2 clocks asleep, then 256 clocks with tx high and HV off");
        check(all_equal(258, 5, RZN) && all_equal(263, 7, BOTH) && all_equal(270, 12, LISTEN),
              "reset release: return, then receive");

        // the channel benches' burst
        start = 20;
        pw = 5;
        rzw = 5;
        ncyc = 4;
        length = burst_length(20 + SETTLE, 5, 5, 4);
        fire_from_receive(length + 8);
        check(trace[0] === BOTH && trace[1] === OFF, "rz burst: tx rises one clock before the pairs fall");
        check(trace[22 + SETTLE] === UP && all_equal(1, 21 + SETTLE, OFF),
              "rz burst: first positive command settle + start + 1 clocks after the pairs fall");
        check(rises_every(length, 5, 20, 4), "rz burst: up period 20 clocks, 4 pulses");
        check(rises_every(length, 4, 20, 4), "rz burst: down period 20 clocks, 4 pulses");
        check(mismatch(1, length + 7, 1, 20 + SETTLE, 5, 5, 4) == 0, "rz burst: command trace with return");
        check(trace[length] === LISTEN && all_equal(length - 7, 7, BOTH) && all_equal(length - 12, 5, RZN),
              "rz burst: rzn alone for 5 clocks, then both pairs for 7 before tx falls");

        // start = 0, with fires during the burst and the return
        start = 0;
        ncyc = 2;
        length = burst_length(SETTLE, 5, 5, 2);
        @(negedge clk);
        fire = 1'b1;
        capture(length + 8, 30 + SETTLE);
        check(all_equal(1, SETTLE + 1, OFF) && trace[SETTLE + 2] === UP,
              "start 0: up rises settle + 1 clocks after the pairs fall");
        check(mismatch(1, length + 7, 1, SETTLE, 5, 5, 2) == 0, "start 0: fire in the burst ignored");
        @(negedge clk);
        fire = 1'b1;
        capture(length + 8, length - 4);
        check(mismatch(1, length + 7, 1, SETTLE, 5, 5, 2) == 0, "start 0: fire in the return ignored");

        // NRZ and the width limits
        burst_case("nrz burst", 3, 5, 0, 3);
        check(rises_every(burst_length(3 + SETTLE, 5, 0, 3), 5, 10, 3), "nrz burst: up period 10 clocks");
        burst_case("pw = rzw = 2", 0, 2, 2, 3);
        check(rises_every(burst_length(SETTLE, 2, 2, 3), 5, 8, 3), "pw = rzw = 2: period 8 clocks");
        burst_case("pw = rzw = 31", 1, 31, 31, 2);
        check(rises_every(burst_length(1 + SETTLE, 31, 31, 2), 4, 124, 2), "pw = rzw = 31: period 124 clocks");
        burst_case("nrz at pw = 2", 0, 2, 0, 4);

        // reset in mid-burst, then a fire during the hold after release
        start = 0;
        pw = 5;
        rzw = 5;
        ncyc = 4;
        @(negedge clk);
        fire = 1'b1;
        capture(30);
        check(trace[29] !== OFF, "reset mid-burst: burst running");
        @(posedge clk);
        #1.5;
        rst_n = 1'b0;
        #0.5;
        check(outputs === ASLEEP, "reset mid-burst: sleep state at once");
        repeat (3) @(negedge clk);
        start = 4;
        ncyc = 1;
        rst_n = 1'b1;
        length = burst_length(4 + SETTLE, 5, 5, 1);
        capture(SYNC + 256 + length + 8, 99);
        check(all_equal(0, SYNC, ASLEEP) && all_equal(SYNC, 256, OFF),
              "reset mid-burst: 256 clocks with tx high and HV off");
        check(mismatch(SYNC + 256, length + 7, SYNC + 256, 4 + SETTLE, 5, 5, 1) == 0,
              "reset mid-burst: fire in the hold starts the burst at its end");

        // sleep entry, fire while asleep, wake without fire
        @(negedge clk);
        sleep_req = 1'b1;
        capture(40, 10);
        check(all_equal(0, SYNC, LISTEN) && trace[2] === BOTH && trace[3] === OFF && all_equal(4, 36, ASLEEP),
              "sleep entry: tx, pairs off, then sleep; fire ignored");
        @(negedge clk);
        sleep_req = 1'b0;
        capture(58);
        check(all_equal(0, SYNC, ASLEEP) && all_equal(2, 32, OFF) && all_equal(34, 5, RZN)
              && all_equal(39, 7, BOTH) && all_equal(46, 12, LISTEN),
              "wake: 32 clocks with HV off, return, receive");

        // A fire with the release of sleep_req is still met by the sleep state, and one on the
        // clock that leaves sleep is kept for the end of the hold.
        @(negedge clk);
        sleep_req = 1'b1;
        capture(10);
        start = 20;
        ncyc = 4;
        @(negedge clk);
        sleep_req = 1'b0;
        fire = 1'b1;
        capture(SYNC + 32 + 12 + 20);
        check(all_equal(0, SYNC, ASLEEP) && all_equal(SYNC, 32, OFF) && all_equal(SYNC + 32, 5, RZN)
              && all_equal(SYNC + 37, 7, BOTH) && all_equal(SYNC + 44, 20, LISTEN),
              "fire with the sleep release: ignored, hold, return, receive");
        @(negedge clk);
        sleep_req = 1'b1;
        capture(10);
        length = burst_length(20 + SETTLE, 5, 5, 4);
        @(negedge clk);
        sleep_req = 1'b0;
        capture(SYNC + 32 + length + 8, SYNC - 1);
        check(all_equal(0, SYNC, ASLEEP) && all_equal(SYNC, 32, OFF)
              && mismatch(SYNC + 32, length + 7, SYNC + 32, 20 + SETTLE, 5, 5, 4) == 0,
              "fire on the clock that leaves sleep: burst after the 32-clock hold");

        // sleep request during a burst waits for the return
        start = 2;
        ncyc = 2;
        length = burst_length(2 + SETTLE, 5, 5, 2);
        @(negedge clk);
        fire = 1'b1;
        fork
            capture(length + 8);
            begin
                repeat (10) @(negedge clk);
                sleep_req = 1'b1;
            end
        join
        check(mismatch(1, length - 1, 1, 2 + SETTLE, 5, 5, 2) == 0 && trace[length] === OFF
              && all_equal(length + 1, 7, ASLEEP),
              "sleep during a burst: after the return, pairs off, then sleep");
        sleep_req = 1'b0;
        capture(60);

        // widths out of range fire nothing
        start = 0;
        pw = 5;
        rzw = 5;
        ncyc = 0;
        fire_from_receive(60);
        check(all_equal(0, 60, LISTEN), "ncyc = 0 fires nothing");
        ncyc = 4;
        pw = 1;
        fire_from_receive(60);
        check(all_equal(0, 60, LISTEN), "pw = 1 fires nothing");
        pw = 0;
        fire_from_receive(60);
        check(all_equal(0, 60, LISTEN), "pw = 0 fires nothing");
        pw = 5;
        rzw = 1;
        fire_from_receive(60);
        check(all_equal(0, 60, LISTEN), "rzw = 1 fires nothing");

        // reset release and sleep_req at points of the clock period
        foreach (shares[i]) reset_case(shares[i], 1'b0);
        foreach (shares[i]) reset_case(shares[i], 1'b1);
        foreach (shares[i]) sleep_case(shares[i]);

        // gated clock: a long receive and a long sleep take no gated edge, and fire after either
        // starts the burst on the same clock as with the clock running
        pw = 5;
        rzw = 5;
        ncyc = 1;
        quiet(2000, edges);
        check(edges == 0 && all_equal(0, 2000, LISTEN), "long receive: no gated clock edge in 2000 clocks");
        foreach (starts[i]) begin
            start = starts[i];
            length = burst_length(start + SETTLE, 5, 5, 1);
            quiet(1000, edges);
            check(edges == 0, $sformatf("receive before fire %0d: no gated clock edge in 1000 clocks", i));
            fire_from_receive(length + 8);
            check(trace[0] === BOTH && first_up(length) == start + SETTLE + 2
                  && mismatch(1, length + 7, 1, start + SETTLE, 5, 5, 1) == 0,
                  $sformatf("fire from a long receive, start %0d: first up on the %0dth clock after fire", start,
                            start + SETTLE + 2));
        end
        foreach (starts[i]) begin
            start = starts[i];
            length = burst_length(start + SETTLE, 5, 5, 1);
            @(negedge clk);
            sleep_req = 1'b1;
            quiet(1000, edges);
            check(edges == 0 && all_equal(0, 1000, ASLEEP), $sformatf("long sleep %0d: no gated clock edge in 1000 clocks", i));
            @(negedge clk);
            sleep_req = 1'b0;
            capture(SYNC + 32 + length + 8, SYNC - 1);
            check(all_equal(0, SYNC, ASLEEP) && all_equal(SYNC, 32, OFF) && first_up(SYNC + 32 + length) == SYNC + 32 + start + SETTLE + 1
                  && mismatch(SYNC + 32, length + 7, SYNC + 32, start + SETTLE, 5, 5, 1) == 0,
                  $sformatf("fire as a long sleep ends, start %0d: first up on the %0dth clock after fire", start,
                            32 + start + SETTLE + 1));
        end

        // A chip that comes out of reset asleep must still wake through the 32-clock hold.
        @(negedge clk);
        rst_n = 1'b0;
        sleep_req = 1'b1;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        quiet(1000, edges);
        check(edges == 0 && all_equal(0, 1000, ASLEEP) && dut.cold === 1'b0,
              "reset released with sleep_req high: asleep, no gated clock edge in 1000 clocks");
        @(negedge clk);
        sleep_req = 1'b0;
        capture(70);
        check(wakes_through(70, 32), "reset released with sleep_req high, then a wake: 32-clock hold, return, receive");
        check(held_changes == 0, "gate closed only on clocks where no gated register changes");

        check(unknowns == 0, "no unknown output after reset");
        check(overlaps == 0, "never two rails at once");
        check(dead_misses == 0, "dead clock between paths to different rails");
        check(pair_moves == 0, "pairs change only while tx is high");
        check(sleep_faults == 0, "sleep only with tx high and HV off");
        check(drive_faults == 0, "up and down only while tx is high");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "np_timing_tb failed");
        $finish;
    end

    // watchdog
    initial begin
        #400000;
        $display("FAIL watchdog");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1, "np_timing_tb timed out");
    end

endmodule
