// HOSIC sequencer
`timescale 1ns/1ps

module hosic_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        cmphi,
    input  logic        cmplo,
    output logic        phir, phire, phi1, phi1e, phi2, phi2e, phic, mode,
    output logic [10:0] code,
    output logic        done
);

    // Name the slots of the timing table
    localparam logic [3:0]  SlotLast = 4'd15;
    localparam logic [7:0]  CycleLastIncremental = 8'd129;
    localparam logic [7:0]  CycleLast = 8'd134;
    localparam logic [11:0] ResetEnd = {8'd2, 4'd0};
    localparam logic [11:0] GateOpen = ResetEnd - 12'd1;
    localparam logic [11:0] CyclicStart = {CycleLastIncremental + 8'd1, 4'd0};

    // Synchronise the reset release
    // The reset asserts at once and releases two edges after rst_n rises, so no register
    // leaves reset on a different edge from the others.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Track the position in the conversion
    logic       busy, busy_next;
    logic [7:0] cycle, cycle_next;
    logic [3:0] slot, slot_next;
    logic       start_held, launch, finish;

    assign finish = busy && cycle == CycleLast && slot == SlotLast;

    // Start on a request while idle, at the end of a conversion, or on a rising start
    assign launch = start && (!busy || finish || !start_held);

    always_comb begin
        busy_next = busy;
        cycle_next = cycle;
        slot_next = slot;
        if (launch) begin
            busy_next = 1'b1;
            cycle_next = '0;
            slot_next = '0;
        end else if (busy) begin
            slot_next = slot + 4'd1;
            if (slot == SlotLast) begin
                if (finish) begin
                    busy_next = 1'b0;
                    cycle_next = '0;
                end else begin
                    cycle_next = cycle + 8'd1;
                end
            end
        end
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            busy <= 1'b0;
            cycle <= '0;
            slot <= '0;
            start_held <= 1'b0;
        end else begin
            busy <= busy_next;
            cycle <= cycle_next;
            slot <= slot_next;
            start_held <= start;
        end

    // Decode the phases of the coming slot
    // Each phase is registered from the next position, so it changes on the clock edge alone. PHI2E
    // ends one slot before PHI2, so the summing node is released before the DAC and the strobe.
    logic [11:0] position_next;
    logic        active_next;

    assign position_next = {cycle_next, slot_next};
    assign active_next = busy_next && position_next >= ResetEnd;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            phir <= 1'b1;
            phire <= 1'b1;
            mode <= 1'b1;
            phi1 <= 1'b0;
            phi1e <= 1'b0;
            phi2 <= 1'b0;
            phi2e <= 1'b0;
            phic <= 1'b0;
        end else begin
            phir <= !active_next;
            phire <= !busy_next || position_next < GateOpen;
            mode <= !busy_next || position_next < CyclicStart;
            phi1 <= active_next && slot_next <= 4'd6;
            phi1e <= active_next && slot_next <= 4'd5;
            phi2 <= active_next && slot_next >= 4'd8 && slot_next <= 4'd14;
            phi2e <= active_next && slot_next >= 4'd8 && slot_next <= 4'd13;
            phic <= active_next && slot_next == SlotLast;
        end

    // Map the latch pair to a digit
    // The pair HI=1, LO=0 can't come from ordered thresholds; it counts as 0.
    logic signed [1:0] digit;

    always_comb
        case ({cmphi, cmplo})
            2'b11:   digit = 2'sd1;
            2'b00:   digit = -2'sd1;
            default: digit = 2'sd0;
        endcase

    // Weigh the digit of this cycle, in units of half an LSB
    // The decisions sampled after cycles 0 and 134 carry no digit.
    logic signed [5:0] weight;

    always_comb
        if (cycle >= 8'd1 && cycle <= CycleLastIncremental)
            weight = 6'sd16;
        else
            case (cycle)
                8'd130:  weight = 6'sd8;
                8'd131:  weight = 6'sd4;
                8'd132:  weight = 6'sd2;
                8'd133:  weight = 6'sd1;
                default: weight = 6'sd0;
            endcase

    // Accumulate twice the code
    // The sum runs from -31 to 4127, so 14 signed bits hold it.
    localparam logic signed [13:0] Midscale = 14'sd2048;
    logic signed [13:0] total;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            total <= Midscale;
        else if (launch)
            total <= Midscale;
        else if (busy && slot == SlotLast)
            total <= total + 14'(digit * weight);

    // Round down, clip and publish the code
    logic [10:0] code_clipped;

    assign code_clipped = total < 0 ? 11'd0 : total >= 14'sd4096 ? 11'd2047 : total[11:1];

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            code <= '0;
            done <= 1'b0;
        end else begin
            done <= finish;
            if (finish)
                code <= code_clipped;
        end

endmodule
