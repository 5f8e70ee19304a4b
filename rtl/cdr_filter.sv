// Second-order bang-bang CDR filter, whose vote reaches pi_gray four words after the word's first clk1p5 sample.
module cdr_filter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] data,
    input  logic [15:0] edges,
    input  logic        run,                 // loop closed
    input  logic        hold,                // freeze phase and integral
    input  logic [5:0]  code,                // pi_code in force
    output logic [5:0]  phase_code,
    output logic signed [1:0] direction      // +1 early, -1 late
);

    localparam logic signed [15:0] KP = 16'sd128;
    localparam logic signed [12:0] LIMIT = 13'sd2047;

    logic [15:0] data_last;
    logic [15:0] edge_last;
    logic [16:0] bits;
    logic [4:0]  early;
    logic [4:0]  late;
    logic [15:0] phase;                      // 6.10 steps, wraps mod 64
    logic signed [11:0] integral;            // 1/1024 step a word
    logic signed [12:0] integral_sum;
    logic signed [11:0] integral_next;
    logic signed [15:0] step;

    // LATENCY
    // Word k is complete at clk750 edge 0, its votes need word k+1 (edge 1), the
    // direction is registered at edge 1, the phase at edge 2 and pi_code with its
    // Gray outputs at edge 3, four words after the first half of word k.

    // PREVIOUS WORD
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            data_last <= '0;
            edge_last <= '0;
        end else begin
            data_last <= data;
            edge_last <= edges;
        end

    // ALEXANDER VOTES
    assign bits = {data[0], data_last};

    always_comb begin
        early = '0;
        late  = '0;
        for (int i = 0; i < 16; i++)
            if (bits[i] != bits[i+1]) begin
                if (edge_last[i] == bits[i]) early = early + 5'd1;
                else                         late  = late + 5'd1;
            end
    end

    // MAJORITY
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)             direction <= 2'sd0;
        else if (early > late)  direction <= 2'sd1;
        else if (late > early)  direction <= -2'sd1;
        else                    direction <= 2'sd0;

    // INTEGRAL PATH
    assign integral_sum  = 13'(integral) + 13'(direction);
    assign integral_next = (integral_sum > LIMIT)  ? 12'(LIMIT)  :
                           (integral_sum < -LIMIT) ? 12'(-LIMIT) : integral_sum[11:0];

    // PHASE
    assign step = KP * 16'(direction) + 16'(integral_next);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase    <= '0;
            integral <= '0;
        end else if (!run) begin
            phase    <= {code, 10'd0};
            integral <= '0;
        end else if (!hold) begin
            phase    <= phase + step;
            integral <= integral_next;
        end

    assign phase_code = phase[15:10];

endmodule
