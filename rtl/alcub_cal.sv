// Offset calibration of the ALCUB buffer by successive approximation.
// After reset the trim code starts at 100000 and one bit is decided every clock, MSB first.
// While the clock is high the buffer runs in unity gain on VCM and the detector auto-zeroes,
// while it is low both inputs sit on VCM and the detector reads the sign of the offset.
// After bit 0 the code is frozen, the detector is turned off and DONE is raised.

module alcub_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       det,
  output logic [5:0] trim,
  output logic       cal,
  output logic       az,
  output logic       phb,
  output logic       det_en,
  output logic       done
);

  // bit under test, 6 while waiting for the first clock after reset
  logic [2:0] bit_index;
  logic       keep;
  logic       searching;

  // OUT rising in phase B (det = 1) means the offset is still positive, and a higher code
  // lowers it, so the tentative bit is kept
  assign keep = det;

  assign searching = cal && (bit_index != 3'd6);

  // The reset is sampled at every rising clock edge as well as asynchronously, because the
  // two-state model in d_cosim never sees a falling edge on a reset that is low from time zero.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim      <= 6'b100000;
      bit_index <= 3'd6;
      cal       <= 1'b1;
      done      <= 1'b0;
    end else if (cal) begin
      if (bit_index == 3'd6) begin
        bit_index <= 3'd5;
      end else begin
        trim[bit_index] <= keep;
        if (bit_index == 3'd0) begin
          cal  <= 1'b0;
          done <= 1'b1;
        end else begin
          trim[bit_index - 3'd1] <= 1'b1;
          bit_index              <= bit_index - 3'd1;
        end
      end
    end
  end

  // phases from the clock level
  assign az     = cal && (clk || !searching);
  assign phb    = searching && !clk;
  assign det_en = cal;

endmodule
