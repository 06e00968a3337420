// ============================================================================
// sinc3_decimator.sv -- sinc3 decimator of the modulator bitstream
// ============================================================================
// The port bit is a SystemVerilog keyword, so it is written as the escaped
// identifier \bit (the space that ends it is part of the syntax).

module sinc3_decimator (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        \bit ,
  output logic [21:0] data,
  output logic        valid
);

  localparam int WIDTH = 22;
  localparam int RATIO = 128;

  logic [WIDTH-1:0] integrator1, integrator2, integrator3;
  logic [WIDTH-1:0] delay1, delay2, delay3;
  logic [WIDTH-1:0] comb1, comb2, comb3;
  logic [$clog2(RATIO)-1:0] phase;

  // ---------------------------------------------------------------- combs
  assign comb1 = integrator3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  // ---------------------------------------------------------------- registers
  // Every sum wraps modulo 2^22. The word never exceeds 2^21, so the wrapped
  // integrators still give the exact sinc3 sum.
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
      delay1      <= '0;
      delay2      <= '0;
      delay3      <= '0;
      phase       <= '0;
      data        <= '0;
      valid       <= 1'b0;
    end else begin
      integrator1 <= integrator1 + WIDTH'(\bit );
      integrator2 <= integrator2 + integrator1;
      integrator3 <= integrator3 + integrator2;
      phase       <= phase + 1'b1;
      valid       <= 1'b0;

      if (phase == RATIO - 1) begin
        delay1 <= integrator3;
        delay2 <= comb1;
        delay3 <= comb2;
        data   <= comb3;
        valid  <= 1'b1;
      end
    end
  end

endmodule
