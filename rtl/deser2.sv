// Pairs two clk1p5 cycles of slicer decisions into one 750 MHz word.
module deser2 (
    input  logic        clk1p5,
    input  logic        rst_n,
    input  logic [3:0]  de,
    input  logic [3:0]  do_,
    input  logic [3:0]  ee,
    input  logic [3:0]  eo,
    input  logic [3:0]  mon,
    output logic        clk750,
    output logic [15:0] data,
    output logic [15:0] edges,
    output logic [7:0]  monitor
);

    logic [7:0] data_half;
    logic [7:0] edge_half;
    logic [3:0] monitor_half;
    logic [7:0] data_in;
    logic [7:0] edge_in;

    // WORD CLOCK
    always_ff @(posedge clk1p5 or negedge rst_n)
        if (!rst_n) clk750 <= 1'b0;
        else        clk750 <= ~clk750;

    // TIME ORDER
    always_comb
        for (int j = 0; j < 4; j++) begin
            data_in[2*j]   = de[j];
            data_in[2*j+1] = do_[j];
            edge_in[2*j]   = ee[j];
            edge_in[2*j+1] = eo[j];
        end

    // FIRST HALF
    // Taken while clk750 is low, so the word below changes as clk750 falls and is
    // stable for a whole clk1p5 cycle on each side of the next rising edge.
    always_ff @(posedge clk1p5 or negedge rst_n)
        if (!rst_n) begin
            data_half    <= '0;
            edge_half    <= '0;
            monitor_half <= '0;
        end else if (!clk750) begin
            data_half    <= data_in;
            edge_half    <= edge_in;
            monitor_half <= mon;
        end

    // WHOLE WORD
    always_ff @(posedge clk1p5 or negedge rst_n)
        if (!rst_n) begin
            data    <= '0;
            edges   <= '0;
            monitor <= '0;
        end else if (clk750) begin
            data    <= {data_in, data_half};
            edges   <= {edge_in, edge_half};
            monitor <= {mon, monitor_half};
        end

endmodule
