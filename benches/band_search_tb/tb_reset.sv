// Band search outputs through reset
`timescale 1ps/1fs

module tb_reset;

    localparam real REF_HALF_PS = 15625.0;   // 32 MHz
    localparam real DIV_HALF_PS = 6557.377;  // 2.44 GHz / 32
    localparam int OUTPUTS = 6;

    logic ref_clk = 1'b0;
    logic div_clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic [3:0] band;
    logic busy, done;
    bit running = 1'b0;

    logic [OUTPUTS-1:0] outputs;
    bit watching = 1'b0;
    bit [OUTPUTS-1:0] phase_unknown = '0;
    bit [OUTPUTS-1:0] ever_unknown = '0;

    band_search dut (
        .ref_clk(ref_clk), .div_clk(div_clk), .rst_n(rst_n), .start(start),
        .band(band), .busy(busy), .done(done));

    assign outputs = {band, busy, done};

    // run both clocks only while enabled
    always #(REF_HALF_PS) if (running) ref_clk = ~ref_clk;
    always #(DIV_HALF_PS) if (running) div_clk = ~div_clk;

    // record every output bit that goes unknown while watched
    always @(outputs or watching)
        if (watching)
            for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
                if ($isunknown(outputs[bit_index]))
                    phase_unknown[bit_index] = 1'b1;

    // watch the outputs for a while and report the phase
    task automatic watch(string phase, real span_ps);
        phase_unknown = '0;
        watching = 1'b1;
        #(span_ps);
        watching = 1'b0;
        ever_unknown |= phase_unknown;
        $display("PHASE name=%s unknown_bits=%0d outputs=%b", phase, $countones(phase_unknown), outputs);
    endtask

    initial begin
        // assert reset with no clock running
        #1000;
        rst_n = 1'b0;
        #1000;
        watch("reset_without_clocks", 1.0e6);

        // release it with the clocks still stopped
        rst_n = 1'b1;
        watch("released_without_clocks", 1.0e6);

        // start the clocks and stay idle
        running = 1'b1;
        watch("clocks_without_start", 200 * 2 * REF_HALF_PS);

        // reset with both clocks running
        rst_n = 1'b0;
        #1000;
        watch("reset_with_clocks", 50 * 2 * REF_HALF_PS);
        rst_n = 1'b1;
        watch("released_with_clocks", 200 * 2 * REF_HALF_PS);

        // reset in the middle of a search
        start = 1'b1;
        #(3000 * 2 * REF_HALF_PS);
        start = 1'b0;
        rst_n = 1'b0;
        #1000;
        watch("reset_in_search", 50 * 2 * REF_HALF_PS);
        rst_n = 1'b1;
        watch("released_after_search", 200 * 2 * REF_HALF_PS);

        $display("RESULT unknown_outputs=%0d", $countones(ever_unknown));
        $finish(0);
    end

endmodule
