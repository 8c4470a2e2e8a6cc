// Band code search

module band_search #(
    parameter int WINDOW = 1024,
    parameter int TARGET = 2440,
    parameter int SETTLE = 32
) (
    input  logic       ref_clk,
    input  logic       div_clk,
    input  logic       rst_n,
    input  logic       start,
    output logic [3:0] band,
    output logic       busy,
    output logic       done
);

    // A 100 MHz div_clk gives at most 3.125 counts a ref_clk cycle, and the
    // counter holds 4 a cycle. It still stops at full scale rather than wrap.
    localparam int COUNT_BITS = $clog2(4 * WINDOW);
    localparam int TIMER_BITS = $clog2((WINDOW > SETTLE ? WINDOW : SETTLE) + 1);
    localparam logic [COUNT_BITS-1:0] TARGET_COUNT = TARGET;
    localparam logic [COUNT_BITS-1:0] FULL_SCALE = '1;
    localparam logic [TIMER_BITS-1:0] SETTLE_LAST = SETTLE - 1;
    localparam logic [TIMER_BITS-1:0] WINDOW_LAST = WINDOW - 1;
    localparam logic [3:0] NOMINAL_CODE = 4'b0111;

    typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, WAITING, DECIDING, RESOLVING} state_t;
    typedef enum logic [1:0] {TRIAL, OWN_CODE, NEIGHBOUR} phase_t;

    function automatic logic [COUNT_BITS-1:0] distance(input logic [COUNT_BITS-1:0] count);
        distance = count > TARGET_COUNT ? count - TARGET_COUNT : TARGET_COUNT - count;
    endfunction

    // synchronise the reset release in each domain
    logic ref_reset_meta, ref_reset_n;
    logic div_reset_meta, div_reset_n;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) {ref_reset_n, ref_reset_meta} <= 2'b00;
        else        {ref_reset_n, ref_reset_meta} <= {ref_reset_meta, 1'b1};

    always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n) {div_reset_n, div_reset_meta} <= 2'b00;
        else        {div_reset_n, div_reset_meta} <= {div_reset_meta, 1'b1};

    // count div_clk cycles while the gate is high
    logic gate;
    logic gate_meta, gate_sync, gate_last;
    logic ready;
    logic [COUNT_BITS-1:0] count;

    always_ff @(posedge div_clk or negedge div_reset_n)
        if (!div_reset_n) begin
            {gate_last, gate_sync, gate_meta} <= 3'b000;
            count <= '0;
            ready <= 1'b0;
        end else begin
            {gate_last, gate_sync, gate_meta} <= {gate_sync, gate_meta, gate};
            if (gate_sync && !gate_last) begin
                count <= 1'b1;
                ready <= 1'b0;
            end else if (gate_sync) begin
                if (count != FULL_SCALE)
                    count <= count + 1'b1;
            end else if (gate_last) begin
                ready <= 1'b1;
            end
        end

    // bring ready back to ref_clk
    logic ready_meta, ready_sync;

    always_ff @(posedge ref_clk or negedge ref_reset_n)
        if (!ref_reset_n) {ready_sync, ready_meta} <= 2'b00;
        else              {ready_sync, ready_meta} <= {ready_meta, ready};

    // step the search
    state_t state;
    phase_t phase;
    logic [TIMER_BITS-1:0] timer;
    logic [1:0] bit_index;
    logic [3:0] code;
    logic [COUNT_BITS-1:0] measured, code_count, next_count;
    logic code_known, next_known, seen_clear, armed;
    logic kept;

    assign kept = measured > TARGET_COUNT;

    always_ff @(posedge ref_clk or negedge ref_reset_n)
        if (!ref_reset_n) begin
            state <= IDLE;
            phase <= TRIAL;
            timer <= '0;
            bit_index <= 2'd3;
            code <= 4'b0000;
            measured <= '0;
            code_count <= '0;
            next_count <= '0;
            code_known <= 1'b0;
            next_known <= 1'b0;
            seen_clear <= 1'b0;
            armed <= 1'b1;
            gate <= 1'b0;
            band <= NOMINAL_CODE;
            busy <= 1'b0;
            done <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (!start)
                        armed <= 1'b1;
                    if (start && armed) begin
                        armed <= 1'b0;
                        busy <= 1'b1;
                        done <= 1'b0;
                        phase <= TRIAL;
                        bit_index <= 2'd3;
                        code <= 4'b0000;
                        code_known <= 1'b0;
                        next_known <= 1'b0;
                        band <= 4'b1000;
                        timer <= SETTLE_LAST;
                        state <= SETTLING;
                    end
                end

                SETTLING: begin
                    if (timer == '0) begin
                        gate <= 1'b1;
                        seen_clear <= 1'b0;
                        timer <= WINDOW_LAST;
                        state <= COUNTING;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                // A slow div_clk can leave ready high from the last count for
                // a while, so the count is taken only after ready was seen low.
                COUNTING: begin
                    if (!ready_sync)
                        seen_clear <= 1'b1;
                    if (timer == '0) begin
                        gate <= 1'b0;
                        state <= WAITING;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                // The count bus reaches ref_clk without synchronisers. It is
                // sampled only after ready has crossed and holds until the next
                // gate, so its paths take a false path (or a max delay) in the
                // flow's constraints.
                WAITING: begin
                    if (!ready_sync)
                        seen_clear <= 1'b1;
                    if (seen_clear && ready_sync) begin
                        measured <= count;
                        state <= DECIDING;
                    end
                end

                DECIDING: begin
                    case (phase)
                        TRIAL: begin
                            // keep the bit while the carrier is above target
                            if (kept) begin
                                code <= band;
                                code_count <= measured;
                                code_known <= 1'b1;
                            end else if (bit_index == 2'd0) begin
                                next_count <= measured;
                                next_known <= 1'b1;
                            end
                            if (bit_index == 2'd0) begin
                                state <= RESOLVING;
                            end else begin
                                band <= (kept ? band : code) | (4'b0001 << (bit_index - 2'd1));
                                bit_index <= bit_index - 2'd1;
                                timer <= SETTLE_LAST;
                                state <= SETTLING;
                            end
                        end
                        OWN_CODE: begin
                            code_count <= measured;
                            code_known <= 1'b1;
                            state <= RESOLVING;
                        end
                        default: begin
                            next_count <= measured;
                            next_known <= 1'b1;
                            state <= RESOLVING;
                        end
                    endcase
                end

                // Code 0 is counted only when every trial bit fell, and code + 1
                // only when the LSB was kept, because the trials count the rest.
                RESOLVING: begin
                    if (!code_known) begin
                        band <= code;
                        phase <= OWN_CODE;
                        timer <= SETTLE_LAST;
                        state <= SETTLING;
                    end else if (!next_known && code != 4'b1111) begin
                        band <= code + 1'b1;
                        phase <= NEIGHBOUR;
                        timer <= SETTLE_LAST;
                        state <= SETTLING;
                    end else begin
                        // keep the nearer count; a tie keeps code, the higher carrier
                        if (code == 4'b1111 || distance(code_count) <= distance(next_count))
                            band <= code;
                        else
                            band <= code + 1'b1;
                        busy <= 1'b0;
                        done <= 1'b1;
                        state <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end

endmodule
