// Offset calibration of the ALCUB buffer: a start-up search, then background tracking.
// After reset the trim code starts at 100000 and one bit is decided every clock, MSB first,
// unless LOAD is high at the wait edge, in which case CODE is taken and the search is skipped.
// Once DONE is high, BG_REQ asks for a background cycle, which tests the code k and then k + 1
// in the same two phases and moves the code by at most one step. While the clock is high the
// buffer runs in unity gain on VCM and the detector auto-zeroes (AZ), while it is low both
// inputs sit on VCM and the detector reads the sign of the offset (PHB). HOLD keeps VOUT on its
// load through every calibration and until half a period after CAL falls.

module alcub_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       det,
  input  logic       bg_req,
  input  logic       load,
  input  logic [5:0] code,
  output logic [5:0] trim,
  output logic       cal,
  output logic       az,
  output logic       phb,
  output logic       det_en,
  output logic       done,
  output logic       hold
);

  logic       rst_meta_n;
  logic       rst_sync_n;
  // bit under test, 6 while waiting for the first clock after reset
  logic [2:0] bit_index;
  logic       keep;
  // background cycle: testing k + 1, and the decision on k
  logic       second;
  logic       above;
  // the rising edge after CAL falls, at which no cycle may start
  logic       rest;
  logic       last_b;
  logic       loading;
  logic       az_stop;
  logic       phb_en;
  logic       hold_tail;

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

  // search, load and background cycles
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      trim      <= 6'b100000;
      bit_index <= 3'd6;
      cal       <= 1'b1;
      done      <= 1'b0;
      second    <= 1'b0;
      above     <= 1'b0;
      rest      <= 1'b0;
    end else if (!done) begin
      if (bit_index == 3'd6) begin
        if (loading) begin
          trim      <= code;
          bit_index <= 3'd0;
          cal       <= 1'b0;
          done      <= 1'b1;
          rest      <= 1'b1;
        end else begin
          bit_index <= 3'd5;
        end
      end else begin
        trim[bit_index] <= keep;
        if (bit_index == 3'd0) begin
          cal  <= 1'b0;
          done <= 1'b1;
          rest <= 1'b1;
        end else begin
          trim[bit_index - 3'd1] <= 1'b1;
          bit_index              <= bit_index - 3'd1;
        end
      end
    end else if (!cal) begin
      rest <= 1'b0;
      if (bg_req && !rest) begin
        cal    <= 1'b1;
        second <= 1'b0;
      end
    end else if (!second) begin
      // k decided; at 111111 there is no k + 1 to test
      above <= keep;
      if (trim == 6'b111111) begin
        cal  <= 1'b0;
        rest <= 1'b1;
        if (!keep)
          trim <= trim - 6'd1;
      end else begin
        trim   <= trim + 6'd1;
        second <= 1'b1;
      end
    end else begin
      // k + 1 decided; trim holds k + 1 here
      second <= 1'b0;
      cal    <= 1'b0;
      rest   <= 1'b1;
      if (!above)
        trim <= (trim == 6'd1) ? 6'd0 : trim - 6'd2;
      else if (!keep)
        trim <= trim - 6'd1;
    end
  end

  // The phase B that starts at the next falling edge is the last of this calibration.
  assign last_b = done ? (second || trim == 6'b111111) : (bit_index == 3'd0);

  // phase enables and HOLD
  // AZ and PHB are the clock gated by an enable. An enable rises only at the edge where its
  // gated clock level rises and falls only where it falls, so both inputs of the gate move
  // the same way and its output switches once, whatever the skew. CAL rises at the rising
  // edge that starts a calibration, with the clock, and falls at a rising edge. az_stop is set
  // at the falling edge that starts the last phase B, so no AZ pulse meets CAL's fall, and is
  // cleared at the falling edge after it. LOAD is read at the falling edge before the wait
  // edge, so that the wait edge and az_stop act on the same value. phb_en follows CAL at the
  // falling edges once the wait edge has passed, so it is low when CAL rises at the rising edge
  // that starts a background cycle, where PHB's gated clock falls. HOLD is CAL stretched by
  // hold_tail to the falling edge after CAL falls, and both are set by reset.
  // In Verilator these registers take their reset at the first falling edge, so AZ stays
  // low until then, well inside the reset.
  always_ff @(negedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      loading   <= 1'b0;
      az_stop   <= 1'b0;
      phb_en    <= 1'b0;
      hold_tail <= 1'b1;
    end else begin
      hold_tail <= cal;
      loading   <= bit_index == 3'd6 && load;
      az_stop   <= cal && (last_b || (bit_index == 3'd6 && load));
      phb_en    <= cal && bit_index != 3'd6;
    end
  end

  // AZ and PHB are not interlocked, because synthesis would remove a logic interlock. At the
  // falling edge their order is set by the mapped gates and their loads. The overlap stays
  // under about 0.3 ns at the slow corner with 20 fF and moves OUT by about 2 uV (review R19).
  assign az     = clk && cal && !az_stop;
  assign phb    = !clk && phb_en && cal;
  assign det_en = cal;
  assign hold   = cal || hold_tail;

endmodule
