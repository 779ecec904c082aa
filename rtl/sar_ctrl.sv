`timescale 1ns / 1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sync,
    input  logic       cmp,
    output logic       trk,
    output logic       az,
    output logic       svcm,
    output logic       si,
    output logic       sq,
    output logic       rvcm,
    output logic [3:1] rpos,
    output logic [3:1] rneg,
    output logic [3:1] track,
    output logic       cmp_clk,
    output logic [3:0] dout,
    output logic       valid
);

  logic [3:0] slot;
  logic       sync_last;
  logic       seen;
  logic       aligned;
  logic       q_pos;
  logic [2:0] m;
  logic [3:0] next_slot;
  logic       sync_rise;

  // frame counter
  assign sync_rise = sync & ~sync_last;
  assign next_slot = sync_rise ? 4'd1 : slot + 4'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slot      <= 4'd0;
      sync_last <= 1'b0;
      seen      <= 1'b0;
      aligned   <= 1'b0;
    end else begin
      slot      <= next_slot;
      sync_last <= sync;
      // The first sync after reset only sets the count. A later frame is aligned when sync
      // rises exactly where the count expects it, and a late, early or missing sync clears it.
      if (sync_rise) begin
        seen    <= 1'b1;
        aligned <= seen && slot == 4'd0;
      end else if (slot == 4'd0) aligned <= 1'b0;
    end
  end

  // rising-edge controls
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trk   <= 1'b0;
      az    <= 1'b1;
      track <= 3'b000;
    end else begin
      trk   <= next_slot >= 4'd13 || next_slot <= 4'd3;
      az    <= next_slot >= 4'd13 || next_slot <= 4'd4;
      track <= {next_slot == 4'd2, next_slot == 4'd1, next_slot == 4'd0};
    end
  end

  // decisions
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      q_pos <= 1'b0;
      m     <= 3'b000;
      dout  <= 4'd0;
      valid <= 1'b0;
    end else begin
      valid <= 1'b0;
      case (next_slot)
        4'd7:  q_pos <= cmp;
        4'd9:  m[2] <= ~cmp;
        4'd11: m[1] <= ~cmp;
        4'd13: begin
          m[0]  <= ~cmp;
          dout  <= q_pos ? {1'b0, m[2:1], ~cmp} : 4'd15 - {1'b0, m[2:1], ~cmp};
          valid <= aligned;
        end
        default: ;
      endcase
    end
  end

  // selector windows
  // Each selector enable is the AND of a window opened by the rising edge and a request taken at
  // the falling edge, so an input returns to VCM at the rising edge and takes its level at the
  // falling edge. The two registers never change together, so the AND does not glitch.
  logic       window_q, window_i, window_level, window_odd, window_fire;
  logic       take_q, take_i, fire;
  logic [3:1] take_pos, take_neg;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_q     <= 1'b0;
      window_i     <= 1'b0;
      window_level <= 1'b0;
      window_odd   <= 1'b0;
      window_fire  <= 1'b0;
    end else begin
      window_q     <= next_slot == 4'd5 || next_slot == 4'd6;
      window_i     <= next_slot >= 4'd7 && next_slot <= 4'd12;
      window_level <= next_slot == 4'd9 || next_slot == 4'd10;
      window_odd   <= next_slot == 4'd11 || next_slot == 4'd12;
      window_fire  <= next_slot == 4'd6 || next_slot == 4'd8 || next_slot == 4'd10 || next_slot == 4'd12;
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      take_q   <= 1'b0;
      take_i   <= 1'b0;
      take_pos <= 3'b000;
      take_neg <= 3'b000;
      fire     <= 1'b0;
    end else begin
      take_q   <= window_q;
      take_i   <= window_i;
      take_pos <= {window_odd && m[2:1] == 2'b01, window_level && !m[2], window_odd && m[2:1] == 2'b00};
      take_neg <= {window_odd && m[2:1] == 2'b10, window_level && m[2], window_odd && m[2:1] == 2'b11};
      fire     <= window_fire;
    end
  end

  assign sq      = window_q & take_q;
  assign si      = window_i & take_i;
  assign svcm    = ~(sq | si);
  assign rpos    = {window_odd, window_level, window_odd} & take_pos;
  assign rneg    = {window_odd, window_level, window_odd} & take_neg;
  assign rvcm    = ~(|rpos | |rneg);
  assign cmp_clk = window_fire & fire;

endmodule
