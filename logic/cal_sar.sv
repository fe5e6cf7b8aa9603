// IF offset calibration SAR

`timescale 1ns / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    input  logic       trim_load,
    input  logic [5:0] trim_in,
    output logic [5:0] trim,
    output logic [5:0] trim_code,
    output logic       mute,
    output logic       cmp_en,
    output logic       cmp_clk,
    output logic       done
);

    localparam logic [5:0] MID_SCALE = 6'b100000;
    localparam logic [1:0] SETTLE_LAST = 2'd0;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        SEARCH
    } state_t;

    state_t     state;
    logic [1:0] reset_sync;
    logic       reset_n;
    logic [2:0] en_sync;
    logic       en_level;
    logic       en_rise;
    logic [2:0] load_sync;
    logic       load_rise;
    logic [1:0] settle_count;
    logic [5:0] trial;
    logic [5:0] kept_code;
    logic [5:0] decided;
    logic       cmp_gate;

    // Release reset on a clock edge, assert it at once
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Synchronise en, keep one more stage for its rising edge
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            en_sync <= 3'b000;
        else
            en_sync <= {en_sync[1:0], en};
    end

    assign en_level = en_sync[1];
    assign en_rise  = en_sync[1] & ~en_sync[2];

    // Synchronise trim_load the same way, only its rising edge loads
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            load_sync <= 3'b000;
        else
            load_sync <= {load_sync[1:0], trim_load};
    end

    assign load_rise = load_sync[1] & ~load_sync[2];

    // Read back the last finished code, which a search leaves alone until it ends
    assign trim_code = kept_code;

    // Keep or clear the trial bit, then try the next one
    assign decided = (cmp ? trim : trim & ~trial) | (trial >> 1);

    // Pulse the comparator in every low half of the clock while cmp_gate is set
    // cmp_gate changes only on a rising edge, while clk is high and ~clk holds the AND low, so
    // cmp_clk is glitch-free and every pulse is a whole low half.
    assign cmp_clk = cmp_gate & ~clk;

    // Calibration sequence
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state        <= IDLE;
            settle_count <= '0;
            trial        <= '0;
            trim         <= MID_SCALE;
            kept_code    <= MID_SCALE;
            mute         <= 1'b0;
            cmp_en       <= 1'b0;
            cmp_gate     <= 1'b0;
            done         <= 1'b0;
        end else if (load_rise) begin
            // A load ends like a finished calibration, with done set and mute released. It wins
            // over a rising en and aborts a search under way. trim_in has no synchroniser, so it
            // must hold from trim_load rising until trim_code shows it.
            state     <= IDLE;
            trim      <= trim_in;
            kept_code <= trim_in;
            mute      <= 1'b0;
            cmp_en    <= 1'b0;
            cmp_gate  <= 1'b0;
            done      <= 1'b1;
        end else begin
            case (state)
                IDLE: begin
                    if (en_rise) begin
                        state        <= SETTLE;
                        settle_count <= SETTLE_LAST;
                        trial        <= MID_SCALE;
                        trim         <= MID_SCALE;
                        mute         <= 1'b1;
                        cmp_en       <= 1'b1;
                        done         <= 1'b0;
                    end
                end

                SETTLE, SEARCH: begin
                    if (!en_level) begin
                        // Abort and fall back to the last finished code
                        state    <= IDLE;
                        trim     <= kept_code;
                        mute     <= 1'b0;
                        cmp_en   <= 1'b0;
                        cmp_gate <= 1'b0;
                    end else if (state == SETTLE) begin
                        if (settle_count == '0) begin
                            state    <= SEARCH;
                            cmp_gate <= 1'b1;
                        end
                        settle_count <= settle_count - 2'd1;
                    end else begin
                        // Take the decision of the last low half
                        trim  <= decided;
                        trial <= trial >> 1;
                        if (trial[0]) begin
                            // Last bit decided, so the code is final
                            state     <= IDLE;
                            kept_code <= decided;
                            mute      <= 1'b0;
                            cmp_en    <= 1'b0;
                            cmp_gate  <= 1'b0;
                            done      <= 1'b1;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
