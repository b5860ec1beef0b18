// Reference watchdog

module pll_watchdog
  import pll_pkg::*;
(
  input  logic ref_clk,
  input  logic rst_n,
  input  logic fb,
  input  logic fb_rst_n,
  output logic ref_lost,
  output logic ref_lost_event
);

  logic [2:0] ref_count;
  logic [2:0] ref_count_next;
  logic [2:0] ref_gray;
  logic [2:0] ref_sync1;
  logic [2:0] ref_sync2;
  logic [2:0] ref_seen;
  logic [3:0] quiet_edges;
  logic       fire;
  logic       lost_toggle;
  logic [2:0] lost_sync;
  logic       ack_toggle;
  logic [1:0] ack_sync;

  assign ref_count_next = ref_count + 3'd1;

  // Count reference edges in Gray code
  always_ff @(posedge ref_clk)
    if (!rst_n) begin
      ref_count <= 3'd0;
      ref_gray  <= 3'd0;
    end else begin
      ref_count <= ref_count_next;
      ref_gray  <= ref_count_next ^ (ref_count_next >> 1);
    end

  // Synchronise the reference count to fb
  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      ref_sync1 <= 3'b000;
      ref_sync2 <= 3'b000;
      ref_seen  <= 3'b000;
      ack_sync  <= 2'b00;
    end else begin
      ref_sync1 <= ref_gray;
      ref_sync2 <= ref_sync1;
      ref_seen  <= ref_sync2;
      ack_sync  <= {ack_sync[0], ack_toggle};
    end

  // Count feedback edges with no reference edge between them
  assign fire = quiet_edges == 4'(WATCHDOG_EDGES - 1) && ref_sync2 == ref_seen;

  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n)
      quiet_edges <= 4'd0;
    else if (ref_sync2 != ref_seen)
      quiet_edges <= 4'd0;
    else if (quiet_edges != 4'(WATCHDOG_EDGES))
      quiet_edges <= quiet_edges + 4'd1;

  // Hold ref_lost until the reference side has taken the event
  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      lost_toggle <= 1'b0;
      ref_lost    <= 1'b0;
    end else if (fire && !ref_lost) begin
      lost_toggle <= ~lost_toggle;
      ref_lost    <= 1'b1;
    end else if (ack_sync[1] == lost_toggle) begin
      ref_lost    <= 1'b0;
    end

  // Detect the event on the reference side
  always_ff @(posedge ref_clk)
    if (!rst_n) lost_sync <= 3'b000;
    else        lost_sync <= {lost_sync[1:0], lost_toggle};

  assign ref_lost_event = lost_sync[2] ^ lost_sync[1];

  // Acknowledge on the falling edge, with the code outputs
  always_ff @(negedge ref_clk)
    if (!rst_n) ack_toggle <= 1'b0;
    else        ack_toggle <= lost_sync[2];

endmodule
