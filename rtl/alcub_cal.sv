// Offset calibration of the ALCUB buffer by successive approximation.
// After reset the trim code starts at 100000 and one bit is decided every clock, MSB first.
// While the clock is high the buffer runs in unity gain on VCM and the detector auto-zeroes (AZ),
// while it is low both inputs sit on VCM and the detector reads the sign of the offset (PHB).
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

  logic       rst_meta_n;
  logic       rst_sync_n;
  // bit under test, 6 while waiting for the first clock after reset
  logic [2:0] bit_index;
  logic       keep;
  logic       az_en;
  logic       phb_en;

  // reset synchroniser
  // Every register is reset at once through rst_sync_n, which is released two rising edges
  // after rst_n, so no register leaves reset close to an edge.
  // Each reset is also sampled at every active clock edge, because the two-state model in
  // d_cosim never sees a falling edge on a reset that is low from time zero.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_meta_n <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_meta_n <= 1'b1;
      rst_sync_n <= rst_meta_n;
    end
  end

  // OUT rising in phase B (det = 1) means the offset is still positive, and a higher code
  // lowers it, so the tentative bit is kept
  assign keep = det;

  // search
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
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

  // phase enables
  // AZ and PHB are the clock gated by an enable. An enable rises only at the edge where its
  // gated clock level rises and falls only where it falls, so both inputs of the gate move
  // the same way and its output switches once, whatever the skew. phb_en rises at the falling
  // edge that starts bit 5's phase B and CAL ends PHB at the edge that decides bit 0. az_en is
  // cleared at the falling edge that starts bit 0's phase B, so no AZ pulse follows DONE.
  // In Verilator these registers take their reset at the first falling edge, so AZ stays
  // low until then, well inside the reset.
  always_ff @(negedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      az_en  <= 1'b1;
      phb_en <= 1'b0;
    end else if (cal) begin
      if (bit_index != 3'd6)
        phb_en <= 1'b1;
      if (bit_index == 3'd0)
        az_en <= 1'b0;
    end
  end

  // AZ and PHB are not interlocked, because synthesis would remove a logic interlock. At the
  // falling edge their order is set by the mapped gates and their loads. The overlap stays
  // under about 0.3 ns at the slow corner with 20 fF and moves OUT by about 2 uV (review R19).
  assign az     = clk && az_en;
  assign phb    = !clk && phb_en && cal;
  assign det_en = cal;

endmodule
