`timescale 1ns / 1ps
`default_nettype none

// Pulse timing generator of one transmit channel, clocked at 150 MHz.
// A fire in receive raises tx, turns the RZ pairs off, waits a fixed 12 clocks for RZP's floating
// gate to fall and then start clocks, and plays ncyc cycles of four slots (positive, RZ, negative,
// RZ), each command starting one dead clock into its slot, and every entry into receive runs a
// fixed return with tx high (rzn for 5 clocks, then both pairs for 7).
// Reset, power-down and wake-up pass through holds where tx is high and every HV switch is off,
// with rst_n's release and sleep_req taken through two-flop synchronizers, while fire and the
// configuration pins are taken straight on the clock so that the delay from fire to the burst is
// exact.
// While the generator waits in receive or sleep, the kit's clock gate stops the clock of every
// register but the synchronizers, and fire opens the gate for the very edge that takes it.
module np_timing (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        fire,
    input  wire [11:0] start,
    input  wire [4:0]  pw,
    input  wire [4:0]  rzw,
    input  wire [5:0]  ncyc,
    input  wire        sleep_req,
    output logic       up,
    output logic       down,
    output logic       rzp,
    output logic       rzn,
    output logic       tx,
    output logic       sleep
);

    localparam logic [12:0] RESET_HOLD  = 13'd255;
    localparam logic [12:0] WAKE_HOLD   = 13'd31;
    localparam logic [12:0] RETURN_RZN  = 13'd4;
    localparam logic [12:0] RETURN_BOTH = 13'd6;

    // RZP's driver leaves its gate about 1 V above the common node, and the gate falls from there
    // only through the driver's body diode, so an up command soon after the pairs turn off finds
    // RZP conducting. These clocks are added to every start count.
    localparam logic [12:0] GATE_SETTLE = 13'd12;

    typedef enum logic [3:0] {
        SLEEPING,
        HOLD,
        RECEIVE,
        ARM,
        DELAY,
        BURST,
        RETURN,
        PARK_TX,
        PARK_PAIRS
    } state_t;

    // burst slots and return steps share one phase register
    typedef enum logic [1:0] {
        POSITIVE = 2'd0,
        RZ_HIGH  = 2'd1,
        NEGATIVE = 2'd2,
        RZ_LOW   = 2'd3
    } slot_t;

    localparam slot_t STEP_DEAD = POSITIVE;
    localparam slot_t STEP_RZN  = RZ_LOW;
    localparam slot_t STEP_BOTH = NEGATIVE;

    // reset synchronizer
    // rst_n clears both flops at once, and its release reaches the state registers only through
    // them, so every state register leaves reset on the same clock edge.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // sleep_req synchronizer
    // These flops have no reset, so they hold real samples of the pin by the time the state
    // registers leave reset, and a steady sleep_req always gives the same state after release.
    logic [1:0] sleep_sync;
    logic       sleep_request;

    always_ff @(posedge clk) sleep_sync <= {sleep_sync[0], sleep_req};

    assign sleep_request = sleep_sync[1];

    state_t      state, state_next;
    slot_t       phase, phase_next;
    logic [12:0] count, count_next;
    logic [4:0]  slot, slot_next;
    logic [5:0]  cycles, cycles_next;
    logic        cold, cold_next;
    logic        pending, pending_next;

    // clock gate
    // The gate closes only in receive with no sleep request and in sleep with no wake, where no
    // gated register would change. cold keeps it open for the first clock after a reset release,
    // which clears cold, so a reset released in sleep still wakes through the 32-clock hold.
    logic idle;
    logic enable;
    logic gated_clk;

    assign idle = (state == RECEIVE && !sleep_request) || (state == SLEEPING && sleep_request && !cold);
    assign enable = fire || !idle;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .GATE(enable),
        .CLK (clk),
        .GCLK(gated_clk)
    );

    logic [11:0] start_q, start_next;
    logic [4:0]  pw_q, pw_next;
    logic [4:0]  rzw_q, rzw_next;
    logic [5:0]  ncyc_q, ncyc_next;

    logic        valid;
    logic        launch;
    logic [4:0]  width;
    logic        slot_end;
    logic [5:0]  commands;

    assign valid = (ncyc != 6'd0) && (pw >= 5'd2) && (rzw != 5'd1);
    assign width = phase[0] ? rzw_q : pw_q;
    assign slot_end = (slot == width);

    // next state
    always_comb begin
        state_next   = state;
        phase_next   = phase;
        count_next   = count;
        slot_next    = slot;
        cycles_next  = cycles;
        cold_next    = cold;
        pending_next = pending;
        start_next   = start_q;
        pw_next      = pw_q;
        rzw_next     = rzw_q;
        ncyc_next    = ncyc_q;
        launch       = 1'b0;

        case (state)
            SLEEPING: begin
                cold_next = 1'b0;
                if (!sleep_request) begin
                    state_next   = HOLD;
                    count_next   = cold ? RESET_HOLD : WAKE_HOLD;
                    pending_next = fire && valid;
                    if (fire && valid) begin
                        start_next = start;
                        pw_next    = pw;
                        rzw_next   = rzw;
                        ncyc_next  = ncyc;
                    end
                end
            end

            // A fire on the last hold clock extends the hold by one clock, so that the burst
            // always starts from captured values.
            HOLD: begin
                if (fire && valid && !pending) begin
                    pending_next = 1'b1;
                    start_next   = start;
                    pw_next      = pw;
                    rzw_next     = rzw;
                    ncyc_next    = ncyc;
                end
                if (count != 13'd0) begin
                    count_next = count - 13'd1;
                end else if (sleep_request) begin
                    state_next   = SLEEPING;
                    pending_next = 1'b0;
                end else if (pending) begin
                    pending_next = 1'b0;
                    launch       = 1'b1;
                end else if (!(fire && valid)) begin
                    state_next = RETURN;
                    phase_next = STEP_RZN;
                    count_next = RETURN_RZN;
                end
            end

            RECEIVE: begin
                if (sleep_request) begin
                    state_next = PARK_TX;
                end else if (fire && valid) begin
                    state_next = ARM;
                    start_next = start;
                    pw_next    = pw;
                    rzw_next   = rzw;
                    ncyc_next  = ncyc;
                end
            end

            ARM: launch = 1'b1;

            DELAY: begin
                if (count != 13'd0) begin
                    count_next = count - 13'd1;
                end else begin
                    state_next  = BURST;
                    phase_next  = POSITIVE;
                    slot_next   = 5'd1;
                    cycles_next = ncyc_q;
                end
            end

            // slot runs from 1 at the dead clock of each slot up to the slot's width
            BURST: begin
                if (!slot_end) begin
                    slot_next = slot + 5'd1;
                end else begin
                    slot_next = 5'd1;
                    case (phase)
                        POSITIVE: begin
                            if (rzw_q == 5'd0) phase_next = NEGATIVE;
                            else               phase_next = RZ_HIGH;
                        end
                        RZ_HIGH:  phase_next = NEGATIVE;
                        NEGATIVE: begin
                            if (rzw_q == 5'd0) phase_next = POSITIVE;
                            else               phase_next = RZ_LOW;
                        end
                        RZ_LOW:   phase_next = POSITIVE;
                    endcase
                    if (phase == RZ_LOW || (phase == NEGATIVE && rzw_q == 5'd0)) begin
                        if (cycles == 6'd1) begin
                            state_next = RETURN;
                            if (phase == RZ_LOW) begin
                                phase_next = STEP_RZN;
                                count_next = RETURN_RZN;
                            end else begin
                                phase_next = STEP_DEAD;
                                count_next = 13'd0;
                            end
                        end else begin
                            cycles_next = cycles - 6'd1;
                        end
                    end
                end
            end

            RETURN: begin
                if (count != 13'd0) begin
                    count_next = count - 13'd1;
                end else begin
                    case (phase)
                        STEP_DEAD: begin
                            phase_next = STEP_RZN;
                            count_next = RETURN_RZN;
                        end
                        STEP_RZN: begin
                            phase_next = STEP_BOTH;
                            count_next = RETURN_BOTH;
                        end
                        STEP_BOTH: begin
                            if (sleep_request) state_next = PARK_PAIRS;
                            else               state_next = RECEIVE;
                        end
                    endcase
                end
            end

            PARK_TX:    state_next = PARK_PAIRS;
            PARK_PAIRS: state_next = SLEEPING;
            default:    state_next = SLEEPING;
        endcase

        // settling and start count
        if (launch) begin
            state_next = DELAY;
            count_next = {1'b0, start_q} + GATE_SETTLE - 13'd1;
        end
    end

    // commands of the next state, as {up, down, rzp, rzn, tx, sleep}
    // A slot drives its path on every clock but its first, which is while the burst stays inside
    // the slot. Reading that from slot_end keeps the counters' adders off the command registers.
    always_comb begin
        commands = 6'b000010;
        case (state_next)
            SLEEPING:     commands = 6'b000011;
            RECEIVE:      commands = 6'b001100;
            ARM, PARK_TX: commands = 6'b001110;
            BURST: begin
                if (state == BURST && !slot_end) begin
                    case (phase_next)
                        POSITIVE: commands = 6'b100010;
                        RZ_HIGH:  commands = 6'b001010;
                        NEGATIVE: commands = 6'b010010;
                        RZ_LOW:   commands = 6'b000110;
                    endcase
                end
            end
            RETURN: begin
                case (phase_next)
                    STEP_DEAD: commands = 6'b000010;
                    STEP_RZN:  commands = 6'b000110;
                    STEP_BOTH: commands = 6'b001110;
                    default:   commands = 6'b000010;
                endcase
            end
            default: commands = 6'b000010;
        endcase
    end

    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            state   <= SLEEPING;
            phase   <= POSITIVE;
            count   <= 13'd0;
            slot    <= 5'd0;
            cycles  <= 6'd0;
            cold    <= 1'b1;
            pending <= 1'b0;
            start_q <= 12'd0;
            pw_q    <= 5'd0;
            rzw_q   <= 5'd0;
            ncyc_q  <= 6'd0;
            {up, down, rzp, rzn, tx, sleep} <= 6'b000011;
        end else begin
            state   <= state_next;
            phase   <= phase_next;
            count   <= count_next;
            slot    <= slot_next;
            cycles  <= cycles_next;
            cold    <= cold_next;
            pending <= pending_next;
            start_q <= start_next;
            pw_q    <= pw_next;
            rzw_q   <= rzw_next;
            ncyc_q  <= ncyc_next;
            {up, down, rzp, rzn, tx, sleep} <= commands;
        end
    end

endmodule

`default_nettype wire
