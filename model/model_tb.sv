// ============================================================================
// model_tb.sv -- runs the modulator model on a sine or a DC input
// ============================================================================
// Plusargs: +bits=FILE +settle=N +points=N, and either +amplitude=V +bin=K
// (a sine on bin K of the recorded points, from the release of reset, with
// +phase=DEG at that instant, 0 if not given) or +level=L (vin = 0.4 L).
`timescale 1ns / 1ps
module model_tb #(
    parameter PARAMETERS = "",
    parameter int    SEED       = 1
);

    localparam real PERIOD_NS = 3906.25;
    localparam real PI        = 3.141592653589793;

    logic  clk = 1'b1;
    logic  rst = 1'b1;
    logic  bit_out;
    real   vin = 0.0;

    string bits_file;
    int    settle, points, bin_index;
    real   amplitude, level, start_ns, phase_deg;
    bit    sine;

    always #(PERIOD_NS / 2) clk = ~clk;

    sd2_model #(.PARAMETERS(PARAMETERS), .SEED(SEED)) dut (
        .clk(clk), .rst(rst), .vin(vin), .bit_out(bit_out)
    );

    // ------------------------------------------------------------ input
    // A quarter period after each edge, vin takes its value at the next edge,
    // where the model samples it.
    function automatic real input_at(input real time_ns);
        if (!sine) return 0.4 * level;
        return amplitude * $sin(2.0 * PI * bin_index * (time_ns - start_ns) / (points * PERIOD_NS)
                                + phase_deg * PI / 180.0);
    endfunction

    always @(posedge clk or negedge clk) begin
        #(PERIOD_NS / 4);
        vin = input_at($realtime + PERIOD_NS / 4);
    end

    // ------------------------------------------------------------ record
    initial begin
        int fd;

        if (!$value$plusargs("bits=%s", bits_file)) $fatal(1, "model_tb: no +bits");
        if (!$value$plusargs("settle=%d", settle)) $fatal(1, "model_tb: no +settle");
        if (!$value$plusargs("points=%d", points)) $fatal(1, "model_tb: no +points");
        sine = $value$plusargs("amplitude=%f", amplitude);
        if (sine) begin
            if (!$value$plusargs("bin=%d", bin_index)) $fatal(1, "model_tb: +amplitude without +bin");
            if (!$value$plusargs("phase=%f", phase_deg)) phase_deg = 0.0;
        end else if (!$value$plusargs("level=%f", level)) begin
            $fatal(1, "model_tb: neither +amplitude nor +level");
        end
        start_ns = 4.25 * PERIOD_NS;

        fd = $fopen(bits_file, "w");
        if (fd == 0) $fatal(1, "model_tb: cannot write %s", bits_file);

        // reset over four periods, released a quarter into phase 1
        #(4.25 * PERIOD_NS) rst = 1'b0;

        // each rising edge holds the bit decided in the period before it
        repeat (settle) @(posedge clk);
        repeat (points) begin
            @(posedge clk);
            $fdisplay(fd, "%0d", bit_out);
        end
        $fclose(fd);

        $display("y1_peak_high = %.6f", dut.y1_peak_high);
        $display("y1_peak_low = %.6f", dut.y1_peak_low);
        $display("y2_peak_high = %.6f", dut.y2_peak_high);
        $display("y2_peak_low = %.6f", dut.y2_peak_low);
        $display("acd = %.6f", 0.5 * (dut.step_terms[0][1][1] + dut.step_terms[1][1][1]) * dut.c_coeff / dut.d_coeff);
        $finish;
    end

endmodule
