// Range calibrations of several lanes answered from measured monitor thresholds read from a file.
module cal_tb;

    parameter int LANES = 1;

    localparam int ICODES = 64;
    localparam int CYCLE_LIMIT = 4000;       // one calibration takes about 600 cycles

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic report = 1'b0;
    logic [LANES-1:0] done;

    int straight_uv [LANES][ICODES];         // threshold at vcode 127, reference straight
    int crossed_uv [LANES][ICODES];          // threshold at vcode 0, reference crossed
    int split_uv [LANES][2];                 // threshold after a 1 less the one after a 0, straight and crossed
    int vref_uv = 63500;
    int noise_uv = 1000;
    int seed = 1;
    string transfer_file;

    always #1 clk = ~clk;

    // TRANSFERS
    initial begin
        int handle, value, count;
        if (!$value$plusargs("transfers=%s", transfer_file)) begin
            $display("cal_tb error: no +transfers file");
            $finish;
        end
        void'($value$plusargs("vref_uv=%d", vref_uv));
        void'($value$plusargs("noise_uv=%d", noise_uv));
        void'($value$plusargs("seed=%d", seed));
        handle = $fopen(transfer_file, "r");
        if (handle == 0) begin
            $display("cal_tb error: cannot open %s", transfer_file);
            $finish;
        end
        for (int lane = 0; lane < LANES; lane++)
            for (int side = 0; side < 2; side++)
                for (int c = 0; c <= ICODES; c++) begin
                    count = $fscanf(handle, "%d", value);
                    if (count != 1) begin
                        $display("cal_tb error: transfer file ends or is garbled at lane %0d side %0d entry %0d",
                                 lane, side, c);
                        $finish;
                    end
                    if (c == ICODES)    split_uv[lane][side] = value;
                    else if (side == 0) straight_uv[lane][c] = value;
                    else                crossed_uv[lane][c] = value;
                end
        count = $fscanf(handle, "%d", value);
        if (count == 1) begin
            $display("cal_tb error: transfer file holds more than %0d lanes", LANES);
            $finish;
        end
        $fclose(handle);
    end

    // CALIBRATIONS
    generate
        for (genvar lane = 0; lane < LANES; lane++) begin : copies
            logic [7:0] monitor;
            logic       icode_load, vcode_load, msel_load;
            logic [5:0] icode_value;
            logic [6:0] vcode_value;
            logic [1:0] msel_value;
            logic [9:0] flip_straight, flip_crossed;
            logic       cal_fail, lane_done;
            int         icode = 25;
            int         vcode = 64;
            int         msel = 0;
            int         lane_seed;
            int         decisions = 0;
            logic       last = 1'b0;

            rdac_cal calibration (
                .clk, .rst_n, .start, .stop(1'b0), .monitor,
                .icode_load, .icode_value, .vcode_load, .vcode_value, .msel_load, .msel_value,
                .flip_straight, .flip_crossed, .cal_fail, .done(lane_done)
            );

            initial begin
                #0 lane_seed = seed * 7919 + lane;
                monitor = '0;
            end

            always @(posedge clk) begin
                if (icode_load) begin
                    icode <= int'(icode_value);
                    $display("apply lane %0d icode %0d", lane, icode_value);
                end
                if (vcode_load) vcode <= int'(vcode_value);
                if (msel_load)  msel <= int'(msel_value);
                if (lane_done)  done[lane] <= 1'b1;
            end

            // One word a cycle, eight decisions, each with its own noise draw.
            always @(negedge clk)
                for (int j = 0; j < 8; j++) monitor[j] <= decide();

            // Words are drawn only while the search counts them, where the reference must be
            // straight at vcode 127 or crossed at vcode 0, the codes whose thresholds were measured.
            // The monitor sees vrefp - vrefn straight and its negative crossed. Its threshold
            // after a 1 sits split above its threshold after a 0, about the measured mean.
            function automatic logic decide();
                int noise, side, threshold;
                if (!rst_n || calibration.state != 3'd3) return 1'b0;
                noise = $dist_normal(lane_seed, 0, noise_uv);
                decisions = decisions + 1;
                if (msel == 1 && vcode == 127) begin
                    side = 0;
                    threshold = straight_uv[lane][icode];
                end else if (msel == 2 && vcode == 0) begin
                    side = 1;
                    threshold = crossed_uv[lane][icode];
                end else begin
                    $display("cal_tb error: lane %0d counted at msel %0d vcode %0d, which has no transfer",
                             lane, msel, vcode);
                    $finish;
                end
                threshold = threshold + (last ? split_uv[lane][side] / 2 : -split_uv[lane][side] / 2);
                last = ((side == 0 ? vref_uv : -vref_uv) + noise > threshold);
                return last;
            endfunction

            always @(posedge report)
                $display("found lane %0d icode %0d flips %0d %0d cal_fail %0d decisions %0d", lane, icode,
                         flip_straight, flip_crossed, cal_fail, decisions);
        end
    endgenerate

    // SEQUENCE
    initial begin
        int cycles;
        done = '0;
        repeat (3) @(posedge clk);
        rst_n <= 1'b1;
        repeat (2) @(posedge clk);
        @(posedge clk) start <= 1'b1;
        @(posedge clk) start <= 1'b0;
        cycles = 0;
        while (done != {LANES{1'b1}}) begin
            @(posedge clk);
            cycles++;
            if (cycles > CYCLE_LIMIT) begin
                $display("cal_tb error: a calibration did not finish within %0d cycles", CYCLE_LIMIT);
                $finish;
            end
        end
        repeat (2) @(posedge clk);
        report = 1'b1;
        #1 $display("cal_tb finished lanes %0d noise_uv %0d vref_uv %0d seed %0d", LANES, noise_uv, vref_uv, seed);
        $finish;
    end

endmodule
