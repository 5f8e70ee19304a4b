// Offset trim searches of several lanes answered from threshold transfers read from a file.
module trim_tb;

    parameter int LANES = 1;

    localparam int SLICERS = 5;              // de, do, ee, eo, m
    localparam int CODES   = 64;
    localparam int CYCLE_LIMIT = 4000;       // one search takes 280 cycles

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic monitor_only = 1'b0;
    logic report = 1'b0;
    logic [LANES-1:0] done;

    int threshold_uv [LANES][SLICERS][CODES];
    int input_uv = 0;
    int noise_uv = 1000;
    int seed = 1;
    int mode = 0;                            // 0 both searches, 1 data and edge, 2 monitor alone
    string transfer_file;

    always #1 clk = ~clk;

    // TRANSFERS
    initial begin
        int handle, value, count;
        if (!$value$plusargs("transfers=%s", transfer_file)) begin
            $display("trim_tb error: no +transfers file");
            $finish;
        end
        void'($value$plusargs("input_uv=%d", input_uv));
        void'($value$plusargs("noise_uv=%d", noise_uv));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("mode=%d", mode));
        handle = $fopen(transfer_file, "r");
        if (handle == 0) begin
            $display("trim_tb error: cannot open %s", transfer_file);
            $finish;
        end
        for (int lane = 0; lane < LANES; lane++)
            for (int s = 0; s < SLICERS; s++)
                for (int c = 0; c < CODES; c++) begin
                    count = $fscanf(handle, "%d", value);
                    if (count != 1) begin
                        $display("trim_tb error: transfer file ends or is garbled at lane %0d slicer %0d code %0d",
                                 lane, s, c);
                        $finish;
                    end
                    threshold_uv[lane][s][c] = value;
                end
        count = $fscanf(handle, "%d", value);
        if (count == 1) begin
            $display("trim_tb error: transfer file holds more than %0d lanes", LANES);
            $finish;
        end
        $fclose(handle);
    end

    // SEARCHES
    generate
        for (genvar lane = 0; lane < LANES; lane++) begin : copies
            logic [15:0]     data;
            logic [15:0]     edges;
            logic [7:0]      monitor;
            logic [4:0]      load;
            logic [4:0][5:0] value;
            logic            lane_done;
            int              code [SLICERS];
            int              lane_seed;
            int              decisions = 0;

            offset_trim search (
                .clk, .rst_n, .start, .stop(1'b0), .monitor_only,
                .data, .edges, .monitor, .load, .value, .done(lane_done)
            );

            initial begin
                #0 lane_seed = seed * 7919 + lane;
                for (int s = 0; s < SLICERS; s++) code[s] = 32;
                data = '0;
                edges = '0;
                monitor = '0;
            end

            always @(posedge clk) begin
                for (int s = 0; s < SLICERS; s++)
                    if (load[s]) code[s] <= int'(value[s]);
                if (lane_done) done[lane] <= 1'b1;
            end

            // One word a cycle, eight decisions of every slicer, each with its own noise draw.
            // Each draw is taken inline, in slicer order, because an automatic function call
            // per decision costs more than the draw itself.
            always @(negedge clk) begin
                logic [15:0] next_data;
                logic [15:0] next_edges;
                logic [7:0]  next_monitor;
                int noise;
                for (int j = 0; j < 8; j++) begin
                    noise = $dist_normal(lane_seed, 0, noise_uv);
                    next_data[2*j] = input_uv + noise > threshold_uv[lane][0][code[0]];
                    noise = $dist_normal(lane_seed, 0, noise_uv);
                    next_data[2*j+1] = input_uv + noise > threshold_uv[lane][1][code[1]];
                    noise = $dist_normal(lane_seed, 0, noise_uv);
                    next_edges[2*j] = input_uv + noise > threshold_uv[lane][2][code[2]];
                    noise = $dist_normal(lane_seed, 0, noise_uv);
                    next_edges[2*j+1] = input_uv + noise > threshold_uv[lane][3][code[3]];
                    noise = $dist_normal(lane_seed, 0, noise_uv);
                    next_monitor[j] = input_uv + noise > threshold_uv[lane][4][code[4]];
                end
                decisions = decisions + 8 * SLICERS;
                data <= next_data;
                edges <= next_edges;
                monitor <= next_monitor;
            end

            always @(posedge report)
                $display("found lane %0d codes %0d %0d %0d %0d %0d decisions %0d", lane,
                         code[0], code[1], code[2], code[3], code[4], decisions);
        end
    endgenerate

    // SEQUENCE
    task automatic run_search(input logic alone);
        int cycles;
        done = '0;
        monitor_only = alone;
        @(posedge clk) start <= 1'b1;
        @(posedge clk) start <= 1'b0;
        cycles = 0;
        while (done != {LANES{1'b1}}) begin
            @(posedge clk);
            cycles++;
            if (cycles > CYCLE_LIMIT) begin
                $display("trim_tb error: a search did not finish within %0d cycles", CYCLE_LIMIT);
                $finish;
            end
        end
        repeat (2) @(posedge clk);
    endtask

    initial begin
        done = '0;
        repeat (3) @(posedge clk);
        rst_n <= 1'b1;
        repeat (2) @(posedge clk);
        if (mode != 2) run_search(1'b0);
        if (mode != 1) run_search(1'b1);
        report = 1'b1;
        #1 $display("trim_tb finished lanes %0d noise_uv %0d seed %0d mode %0d", LANES, noise_uv, seed, mode);
        $finish;
    end

endmodule
