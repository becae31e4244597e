// Offset trim search of the Kumsid modulator, run while TEST is high.
module kumsid_trim #(
    parameter int unsigned START_DISCARD = 64,      // cycles discarded ahead of the first trial
    parameter int unsigned TRIAL_DISCARD = 16,      // cycles discarded after each trial code is set
    parameter int unsigned PEAK          = 1024     // largest weight, half the count length
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TEST,
    input  logic       BIT,
    input  logic [4:0] TRIM,
    output logic [4:0] CODE,
    output logic       DONE,
    output logic [4:0] DAC
);

    // SEARCH CONSTANTS
    localparam logic [4:0] FIRST_CODE = 5'b10000;

    // Half of the PEAK * PEAK weight sum plus half a trim step (0.3935 mV of 1.2 V, 344 counts of
    // 2^20, rounded), so the search ends on the code nearest zero residual instead of truncating.
    localparam logic [20:0] THRESHOLD = 21'(PEAK * PEAK / 2 + (PEAK * PEAK * 344 + 524288) / 1048576);

    // The registers are sized for the defaults, so larger values would wrap.
    if (PEAK < 2 || PEAK > 1024 || START_DISCARD + TRIAL_DISCARD > 127 || TRIAL_DISCARD < 1)
        $error("kumsid_trim: START_DISCARD, TRIAL_DISCARD or PEAK out of range");

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT, FINISHED} state_t;

    state_t      state;
    logic [6:0]  discard;     // cycles left to discard
    logic [10:0] weight;
    logic        falling;     // weight counting down
    logic [20:0] total;
    logic [2:0]  position;    // bit under trial

    logic [20:0] count;
    logic        last;
    logic [4:0]  select;
    logic [4:0]  settled;

    // CYCLE ACCOUNTING
    // Cycle n runs from rising edge n to n + 1 and its BIT is taken on edge n + 1, edge 0 being the
    // one that leaves IDLE. The edge that takes the last weighted bit also loads the next trial code,
    // which drives DAC from the next cycle on. DONE rises on edge
    // START_DISCARD + 5 * (TRIAL_DISCARD + 2 * PEAK), 64 + 5 * (16 + 2048) = 10384 by default.

    // WEIGHTED COUNT AND DECISION
    always_comb begin
        count   = total + (BIT ? {10'd0, weight} : 21'd0);
        last    = falling && weight == 11'd1;
        select  = 5'b00001 << position;
        settled = count < THRESHOLD ? CODE : CODE & ~select;
    end

    // SEARCH
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state    <= IDLE;
            discard  <= 7'd0;
            weight   <= 11'd0;
            falling  <= 1'b0;
            total    <= 21'd0;
            position <= 3'd4;
            CODE     <= FIRST_CODE;
            DONE     <= 1'b0;
        end else if (!TEST) begin
            state <= IDLE;
            CODE  <= FIRST_CODE;
            DONE  <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state    <= SETTLE;
                    discard  <= 7'(START_DISCARD + TRIAL_DISCARD);
                    position <= 3'd4;
                end

                SETTLE: begin
                    discard <= discard - 7'd1;
                    if (discard == 7'd1) begin
                        state   <= COUNT;
                        weight  <= 11'd0;
                        falling <= 1'b0;
                        total   <= 21'd0;
                    end
                end

                COUNT: begin
                    total <= count;
                    if (weight == 11'(PEAK))
                        falling <= 1'b1;
                    weight <= (falling || weight == 11'(PEAK)) ? weight - 11'd1 : weight + 11'd1;

                    if (last) begin
                        CODE <= settled | (select >> 1);
                        if (position == 3'd0) begin
                            state <= FINISHED;
                            DONE  <= 1'b1;
                        end else begin
                            state    <= SETTLE;
                            discard  <= 7'(TRIAL_DISCARD);
                            position <= position - 3'd1;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

    // TRIM DAC SOURCE
    assign DAC = TEST ? CODE : TRIM;

endmodule
