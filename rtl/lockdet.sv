// Loss-of-lock detector, armed in LOCKED.
module lockdet
  import ribspur_pkg::*;
(
  input  logic        clk,            // reference
  input  logic        rst_n,
  input  logic        arm,
  input  logic        clear,
  input  logic        late,
  input  logic        done,
  input  logic [13:0] count,
  input  logic [9:0]  elapsed,
  input  logic        timeout,
  output logic        lost,           // sticky until cleared
  output logic        lost_event,     // one cycle
  output logic        holding         // armed and no loss since
);
  logic ready;
  logic [LATE_HISTORY_CYCLES-1:0] history;
  logic signed [15:0] cum;

  wire signed [15:0] deviation = $signed({2'b00, count}) - $signed({4'b0000, elapsed, 2'b00});
  wire signed [15:0] cum_next = cum + deviation;
  wire [LATE_HISTORY_CYCLES-1:0] history_next = {history[LATE_HISTORY_CYCLES-2:0], late};

  assign holding = arm && ready;

  wire late_fired = $countones(history_next) >= LATE_LIMIT;
  wire drifted = done && (cum_next >= $signed(16'(DRIFT_COUNTS)) || cum_next <= -$signed(16'(DRIFT_COUNTS)));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ready      <= 1'b0;
      history    <= '0;
      cum        <= '0;
      lost       <= 1'b0;
      lost_event <= 1'b0;
    end else begin
      lost_event <= 1'b0;
      if (clear) lost <= 1'b0;

      if (!arm) begin
        ready   <= 1'b1;
        history <= '0;
        cum     <= '0;
      end else if (ready) begin
        history <= history_next;
        if (done) cum <= cum_next;
        if (late_fired || drifted || timeout) begin
          ready      <= 1'b0;
          lost       <= 1'b1;
          lost_event <= 1'b1;
        end
      end
    end
endmodule
