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
    output logic [6:0] ofs,
    output logic       gate,
    output logic       boost,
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
  logic       search;

  // frame counter
  assign sync_rise = sync & ~sync_last;
  assign next_slot = sync_rise ? 4'd1 : slot + 4'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slot      <= 4'd0;
      sync_last <= 1'b0;
      seen      <= 1'b0;
      aligned   <= 1'b0;
      search    <= 1'b0;
    end else begin
      slot      <= next_slot;
      sync_last <= sync;
      // The first sync after reset only sets the count. A later frame is aligned when sync
      // rises exactly where the count expects it, and a late, early or missing sync clears it.
      if (sync_rise) begin
        seen    <= 1'b1;
        aligned <= seen && slot == 4'd0;
      end else if (slot == 4'd0) aligned <= 1'b0;
      // the frame begun by the first sync after reset searches the offset code and converts nothing
      if (sync_rise && !seen) search <= 1'b1;
      else if (next_slot == 4'd13) search <= 1'b0;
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
      az    <= next_slot >= 4'd13 || next_slot <= 4'd3;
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
      if (!search) case (next_slot)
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

  // offset code
  // The search frame tries one bit a slot from slot 4 to 10, most significant first, and keeps it
  // where the zero-input decision came out low. Its slots 11 and 12, and slot 4 of every later
  // frame, step an up/down counter, and the code moves by one when the counter reaches four.
  logic signed [3:0] count;
  logic              zero_decision;
  logic        [2:0] trial;

  assign zero_decision = search ? next_slot == 4'd12 || next_slot == 4'd13 : next_slot == 4'd5;
  assign trial = 3'd6 - 3'(next_slot - 4'd5);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ofs   <= 7'd64;
      count <= 4'sd0;
    end else if (search && next_slot == 4'd4) begin
      ofs   <= 7'd64;
      count <= 4'sd0;
    end else if (search && next_slot >= 4'd5 && next_slot <= 4'd11) begin
      if (cmp) ofs[trial] <= 1'b0;
      if (next_slot != 4'd11) ofs[trial-3'd1] <= 1'b1;
    end else if (zero_decision) begin
      if (cmp && count == -4'sd3) begin
        count <= 4'sd0;
        if (ofs != 7'd0) ofs <= ofs - 7'd1;
      end else if (!cmp && count == 4'sd3) begin
        count <= 4'sd0;
        if (ofs != 7'd127) ofs <= ofs + 7'd1;
      end else count <= cmp ? count - 4'sd1 : count + 4'sd1;
    end
  end

  // selector windows
  // Each selector enable is the AND of a window opened by the rising edge and a request taken at
  // the falling edge, so an input returns to VCM at the rising edge and takes its level at the
  // falling edge. The two registers never change together, so the AND does not glitch.
  logic       window_q, window_i, window_level, window_odd, window_fire;
  logic       take_q, take_i, fire_low, fire_high;
  logic [3:1] take_pos, take_neg;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_q     <= 1'b0;
      window_i     <= 1'b0;
      window_level <= 1'b0;
      window_odd   <= 1'b0;
      window_fire  <= 1'b0;
      boost        <= 1'b0;
      fire_high    <= 1'b0;
    end else begin
      fire_high    <= fire_low;
      window_q     <= !search && (next_slot == 4'd5 || next_slot == 4'd6);
      window_i     <= !search && next_slot >= 4'd7 && next_slot <= 4'd12;
      window_level <= !search && (next_slot == 4'd9 || next_slot == 4'd10);
      window_odd   <= !search && (next_slot == 4'd11 || next_slot == 4'd12);
      window_fire  <= search ? next_slot >= 4'd4 && next_slot <= 4'd12
                             : next_slot == 4'd4 || next_slot == 4'd6 || next_slot == 4'd8 || next_slot == 4'd10 ||
                               next_slot == 4'd12;
      // the followers run at the boosted current from the slot before auto-zero ends until every
      // decision of the frame is taken, so each level, each return to VCM and the end of auto-zero
      // settle at one current, and the current never steps while the comparator fires
      boost        <= next_slot >= 4'd3 && next_slot <= 4'd12;
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      take_q   <= 1'b0;
      take_i   <= 1'b0;
      take_pos <= 3'b000;
      take_neg <= 3'b000;
      fire_low <= 1'b0;
      gate     <= 1'b0;
    end else begin
      take_q   <= window_q;
      take_i   <= window_i;
      take_pos <= {window_odd && m[2:1] == 2'b01, window_level && !m[2], window_odd && m[2:1] == 2'b00};
      take_neg <= {window_odd && m[2:1] == 2'b10, window_level && m[2], window_odd && m[2:1] == 2'b11};
      if (window_fire) fire_low <= ~fire_high;
      // the delay's gate changes while CLK16 is low and passes rising edges 15 to 3
      gate     <= slot >= 4'd14 || slot <= 4'd2;
    end
  end

  assign sq      = window_q & take_q;
  assign si      = window_i & take_i;
  assign svcm    = ~(sq | si);
  assign rpos    = {window_odd, window_level, window_odd} & take_pos;
  assign rneg    = {window_odd, window_level, window_odd} & take_neg;
  assign rvcm    = ~(|rpos | |rneg);
  // The comparator clock is the difference of a falling-edge and a rising-edge register, which
  // never change together, so it is high in the low half of each firing slot, also in adjacent ones.
  assign cmp_clk = fire_low ^ fire_high;

endmodule
