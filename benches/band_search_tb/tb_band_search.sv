// Band search on a table VCO
`timescale 1ps/1fs

module tb_band_search;

    localparam int WINDOW = 1024;
    localparam int TARGET = 2440;
    localparam int SETTLE = 32;
    localparam int CODES = 16;
    localparam real REF_HZ = 32.0e6;
    localparam real DIVIDE = 32.0;
    localparam real TARGET_HZ = 2.44e9;
    localparam real REF_HALF_PS = 1.0e12 / REF_HZ / 2.0;

    // Each count is off from its carrier by less than one div_clk cycle, and
    // the last step compares two counts, so a code is accepted when its
    // distance from 2.44 GHz exceeds the nearest code's by at most two
    // counts' worth of carrier (2 MHz).
    localparam real COUNT_HZ = DIVIDE * REF_HZ / WINDOW;
    localparam real TOLERANCE_HZ = 2.0 * COUNT_HZ;

    localparam int SEARCH_LIMIT = 8 * (WINDOW + SETTLE + 16);
    localparam int HOLD_CYCLES = 3 * (WINDOW + SETTLE);

    logic ref_clk = 1'b0;
    logic div_clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic [3:0] band;
    logic busy, done;

    real frequencies [CODES];
    string path, name;
    int seed = 1;
    int nearest;
    int checks = 0;
    int failures = 0;

    band_search #(.WINDOW(WINDOW), .TARGET(TARGET), .SETTLE(SETTLE)) dut (
        .ref_clk(ref_clk), .div_clk(div_clk), .rst_n(rst_n), .start(start),
        .band(band), .busy(busy), .done(done));

    // run the tester reference
    always #(REF_HALF_PS) ref_clk = ~ref_clk;

    // divide the carrier of the code on band
    // The bank's settling transient is not modelled, so every code change
    // instead shifts div_clk by a random part of its cycle.
    initial begin
        logic [3:0] previous;
        real half_ps;
        previous = 'x;
        forever begin
            half_ps = $isunknown(band) ? REF_HALF_PS : 1.0e12 * DIVIDE / frequencies[band] / 2.0;
            if (band !== previous) begin
                previous = band;
                #(2.0 * half_ps * ($unsigned($random(seed)) % 1000) / 1000.0);
            end
            #(half_ps);
            div_clk = ~div_clk;
        end
    end

    function automatic real error_hz(int code);
        return frequencies[code] > TARGET_HZ ? frequencies[code] - TARGET_HZ : TARGET_HZ - frequencies[code];
    endfunction

    // read the table and find the nearest code
    task automatic read_table();
        int fd;
        real extra;
        if (!$value$plusargs("table=%s", path))
            $fatal(1, "ERROR no +table=FILE given");
        if (!$value$plusargs("name=%s", name))
            name = path;
        void'($value$plusargs("seed=%d", seed));
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "ERROR table=%s cannot open %s", name, path);
        for (int code = 0; code < CODES; code++)
            if ($fscanf(fd, "%f", frequencies[code]) != 1)
                $fatal(1, "ERROR table=%s holds fewer than %0d frequencies", name, CODES);
        if ($fscanf(fd, "%f", extra) == 1)
            $fatal(1, "ERROR table=%s holds more than %0d frequencies", name, CODES);
        $fclose(fd);
        nearest = 0;
        for (int code = 1; code < CODES; code++)
            if (error_hz(code) < error_hz(nearest))
                nearest = code;
    endtask

    // wait for one search to begin and end
    task automatic await_search(output bit finished, output string reason);
        int cycles = 0;
        finished = 1'b0;
        reason = "";
        while (!busy && cycles < 8) begin
            @(posedge ref_clk);
            cycles++;
        end
        if (!busy) begin
            reason = "busy_never_rose";
            return;
        end
        if (done) begin
            reason = "done_high_while_busy";
            return;
        end
        while (!done && cycles < SEARCH_LIMIT) begin
            @(posedge ref_clk);
            cycles++;
            if (busy && done) begin
                reason = "done_high_while_busy";
                return;
            end
        end
        if (!done) begin
            reason = "timeout";
            return;
        end
        if (busy) begin
            reason = "busy_high_at_done";
            return;
        end
        finished = 1'b1;
    endtask

    // judge a search's code against the nearest
    task automatic judge(string check, bit finished, string reason);
        bit pass;
        checks++;
        if (!finished) begin
            failures++;
            $display("FAIL table=%s check=%s code=none freq_hz=none nearest=%0d nearest_hz=%.0f reason=%s",
                     name, check, nearest, frequencies[nearest], reason);
            return;
        end
        pass = error_hz(band) <= error_hz(nearest) + TOLERANCE_HZ;
        if (!pass)
            failures++;
        $display("%s table=%s check=%s code=%0d freq_hz=%.0f nearest=%0d nearest_hz=%.0f",
                 pass ? "PASS" : "FAIL", name, check, band, frequencies[band], nearest, frequencies[nearest]);
    endtask

    initial begin
        bit finished;
        string reason;
        logic [3:0] first;
        int moved;

        read_table();

        // reset with both clocks running
        #(10 * REF_HALF_PS);
        rst_n = 1'b0;
        repeat (4) @(posedge ref_clk);
        @(negedge ref_clk) rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);

        // search with start held high
        @(negedge ref_clk) start = 1'b1;
        await_search(finished, reason);
        judge("search", finished, reason);
        first = band;

        // hold start past done: nothing may move
        moved = 0;
        repeat (HOLD_CYCLES) begin
            @(posedge ref_clk);
            if (busy || !done || band !== first)
                moved++;
        end
        checks++;
        if (moved != 0 || !finished)
            failures++;
        $display("%s table=%s check=hold code=%0d cycles=%0d moved=%0d",
                 moved == 0 && finished ? "PASS" : "FAIL", name, first, HOLD_CYCLES, moved);

        // search again after a short start pulse
        @(negedge ref_clk) start = 1'b0;
        repeat (4) @(negedge ref_clk);
        start = 1'b1;
        @(negedge ref_clk) start = 1'b0;
        await_search(finished, reason);
        judge("repeat", finished, reason);

        $display("RESULT table=%s checks=%0d failures=%0d", name, checks, failures);
        $finish(0);
    end

endmodule
