// Feedback count over reference windows, with the fine part from the sampled slave phases.
module fbcount
  import ribspur_pkg::*;
(
  input  logic        ref_clk,
  input  logic        ref_rst_n,
  input  logic        fb,
  input  logic        fb_rst_n,
  input  logic        f1,
  input  logic        f2,
  input  logic        f3,
  input  logic        f4,
  input  logic        run,            // windows back to back while high
  input  logic [8:0]  window,         // reference cycles
  output logic [1:0]  fine,           // quarter periods since the last feedback rise, now
  output logic        done,           // one cycle, a window has been counted
  output logic [13:0] count,          // quarter feedback cycles in that window
  output logic [9:0]  elapsed,        // reference cycles in that window
  output logic        timeout         // the feedback side did not answer, held while run is high
);
  localparam int PHASE_BITS = COUNT_BITS + 2;

  // FEEDBACK SIDE
  // The window edge arrives as a change of `mark`. Each clock phase snapshots its own copy of
  // the edge count two edges after it sees the change, and echoes the change back.
  logic [COUNT_BITS-1:0] rise_count, fall_copy, rise_snap, fall_snap;
  logic [2:0] rise_mark, fall_mark;
  logic mark;

  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      rise_count <= '0;
      rise_mark  <= '0;
      rise_snap  <= '0;
    end else begin
      rise_count <= rise_count + 1'b1;
      rise_mark  <= {rise_mark[1:0], mark};
      if (rise_mark[2] != rise_mark[1]) rise_snap <= rise_count;
    end

  // Timing exception: the falling-edge flops take rise_count half a feedback period after it
  // changes, and their reset is released half a period before their first edge.
  always_ff @(negedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      fall_copy <= '0;
      fall_mark <= '0;
      fall_snap <= '0;
    end else begin
      fall_copy <= rise_count;
      fall_mark <= {fall_mark[1:0], mark};
      if (fall_mark[2] != fall_mark[1]) fall_snap <= fall_copy;
    end

  // REFERENCE SIDE SAMPLES
  logic [3:0] slave;
  logic [1:0] acks;

  sync2 #(.WIDTH(4)) u_slave (.clk(ref_clk), .rst_n(ref_rst_n), .d({f4, f3, f2, f1}), .q(slave));
  sync2 #(.WIDTH(2)) u_ack (.clk(ref_clk), .rst_n(ref_rst_n), .d({fall_mark[2], rise_mark[2]}), .q(acks));

  // Tap k is the feedback k quarter periods ago, so a rise between taps k+1 and k puts the
  // last rise k quarters back. Tap 4 stands in for tap 0, one period back.
  assign fine = (slave[3] && !slave[0]) ? 2'd0 :
                (slave[0] && !slave[1]) ? 2'd1 :
                (slave[1] && !slave[2]) ? 2'd2 : 2'd3;

  // WINDOW CONTROL
  typedef enum logic [1:0] {IDLE, PENDING, OPEN, STALLED} step_t;

  step_t step;
  logic [9:0] since;
  logic [1:0] edge_age;
  logic [1:0] edge_fine;
  logic first;
  logic [PHASE_BITS-1:0] last_phase;
  logic [9:0] window_cycles;

  wire acked = (acks == {mark, mark});

  // Edge count at the window edge, from the copy whose clock edge lay away from it: the rising
  // copy for fine 1 and 2, the falling copy for fine 0 and 3.
  logic [COUNT_BITS-1:0] edges;
  always_comb
    case (edge_fine)
      2'd1, 2'd2: edges = rise_snap - COUNT_BITS'(2);
      2'd0:       edges = fall_snap - COUNT_BITS'(1);
      default:    edges = fall_snap - COUNT_BITS'(2);
    endcase

  wire [PHASE_BITS-1:0] phase = {edges, edge_fine};

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      step          <= IDLE;
      mark          <= 1'b0;
      since         <= '0;
      edge_age      <= '0;
      edge_fine     <= '0;
      first         <= 1'b1;
      last_phase    <= '0;
      window_cycles <= '0;
      done          <= 1'b0;
      count         <= '0;
      elapsed       <= '0;
      timeout       <= 1'b0;
    end else begin
      done <= 1'b0;
      if (since != '1) since <= since + 1'b1;

      // the slave phases sampled at the window edge leave the synchroniser two cycles later
      edge_age <= {edge_age[0], 1'b0};
      if (edge_age[1]) edge_fine <= fine;

      if (!run) begin
        step    <= IDLE;
        timeout <= 1'b0;
        since   <= '0;
      end else
        case (step)
          // After a reset of the feedback side its marks come up low and then follow `mark`
          // within three feedback edges, so this side waits for them and keeps its own mark.
          IDLE:
            if (acked) begin
              mark     <= ~mark;
              since    <= '0;
              edge_age <= 2'b01;
              first    <= 1'b1;
              step     <= PENDING;
            end else if (since >= 10'(FB_TIMEOUT_CYCLES)) begin
              timeout <= 1'b1;
              step    <= STALLED;
            end

          PENDING:
            if (acked && !edge_age[1] && !edge_age[0]) begin
              last_phase <= phase;
              first      <= 1'b0;
              if (!first) begin
                done    <= 1'b1;
                count   <= phase - last_phase;
                elapsed <= window_cycles;
              end
              step <= OPEN;
            end else if (since >= 10'(FB_TIMEOUT_CYCLES)) begin
              timeout <= 1'b1;
              step    <= STALLED;
            end

          OPEN:
            if (since + 1'b1 >= 10'(window)) begin
              mark          <= ~mark;
              window_cycles <= since + 1'b1;
              since         <= '0;
              edge_age      <= 2'b01;
              step          <= PENDING;
            end

          default: ;
        endcase
    end
endmodule
