`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 62.5;
  localparam real FIRST_EDGE = 31.25;
  localparam real SYNC_DELAY = 25.0;
  localparam int SLOTS = 16;
  localparam int HELD_FRAMES = 3;
  localparam int CYCLES_AFTER = 40;
  localparam int SHOWN = 20;

  localparam int COPIES = 4;
  localparam int WIDTH = 30;

  logic                    clk, sync, cmp;
  logic [COPIES-1:0]       rst_n;
  wire  [COPIES*WIDTH-1:0] outputs;

  // each copy leaves reset at its own instant, because which missing reset shows at the outputs
  // depends on the SYNC level and the clock phase at release
  for (genvar c = 0; c < COPIES; c++) begin : copy
    logic       trk, az, svcm, si, sq, rvcm, cmp_clk, gate, boost, valid;
    logic [3:1] rpos, rneg, track;
    logic [6:0] ofs;
    logic [3:0] dout;

    sar_ctrl dut (
        .clk    (clk),
        .rst_n  (rst_n[c]),
        .sync   (sync),
        .cmp    (cmp),
        .trk    (trk),
        .az     (az),
        .svcm   (svcm),
        .si     (si),
        .sq     (sq),
        .rvcm   (rvcm),
        .rpos   (rpos),
        .rneg   (rneg),
        .track  (track),
        .cmp_clk(cmp_clk),
        .ofs    (ofs),
        .gate   (gate),
        .boost  (boost),
        .dout   (dout),
        .valid  (valid)
    );

    assign outputs[c*WIDTH+:WIDTH] = {trk, az, svcm, si, sq, rvcm, rpos, rneg, track, cmp_clk, gate, boost, ofs, dout, valid};
  end

  int     unknown_outputs = 0;
  int     reports = 0;
  integer seed = 7;
  real    release_at[COPIES];

  function automatic real edge_time(int index);
    return FIRST_EDGE + index * PERIOD;
  endfunction

  task automatic wait_until(real t);
    if (t > $realtime) #(t - $realtime);
  endtask

  // count unknown output bits
  task automatic look();
    logic [WIDTH-1:0] bits;
    int               count;
    for (int c = 0; c < COPIES; c++) begin
      bits = outputs[c*WIDTH+:WIDTH];
      count = 0;
      for (int b = 0; b < WIDTH; b++) if (bits[b] !== 1'b0 && bits[b] !== 1'b1) count++;
      unknown_outputs += count;
      if (count > 0 && reports < SHOWN) begin
        reports++;
        $display("%0.3f ns, copy %0d, rst_n %b: trk %b az %b svcm %b si %b sq %b rvcm %b rpos %b rneg %b track %b cmp_clk %b gate %b boost %b ofs %b dout %b valid %b",
                 $realtime, c, rst_n[c], bits[29], bits[28], bits[27], bits[26], bits[25], bits[24], bits[23:21],
                 bits[20:18], bits[17:15], bits[14], bits[13], bits[12], bits[11:5], bits[4:1], bits[0]);
      end
    end
  endtask

  // stimulus
  // every input but rst_n is unknown for a while during reset. Copies 0 and 1 leave reset while
  // SYNC is high, in the first and second half of slot 0, and copies 2 and 3 while it is low, in slot 8
  task automatic drive_clock();
    clk <= 1'b0;
    for (int index = 0; index < (HELD_FRAMES + 4) * SLOTS; index++) begin
      wait_until(edge_time(index));
      clk = index >= 20 && index < 23 ? 1'bx : 1'b1;
      wait_until(edge_time(index) + PERIOD / 2.0);
      clk = index >= 20 && index < 23 ? 1'bx : 1'b0;
    end
  endtask

  task automatic drive_sync();
    sync <= 1'bx;
    wait_until(edge_time(3) + 10.0);
    sync = 1'b0;
    for (int frame = 0; frame < HELD_FRAMES + 4; frame++) begin
      if (frame == 1) begin
        wait_until(edge_time(SLOTS + 5) + 10.0);
        sync = 1'bx;
        wait_until(edge_time(SLOTS + 7) + 10.0);
        sync = 1'b0;
      end
      wait_until(edge_time(frame * SLOTS) + SYNC_DELAY);
      sync = 1'b1;
      wait_until(edge_time(frame * SLOTS + 1) + SYNC_DELAY);
      sync = 1'b0;
    end
  endtask

  task automatic drive_cmp();
    cmp <= 1'bx;
    wait_until(edge_time(HELD_FRAMES * SLOTS - 8));
    forever begin
      cmp = $random(seed);
      @(negedge clk);
    end
  endtask

  task automatic drive_reset();
    rst_n <= '0;
    release_at[0] = edge_time(HELD_FRAMES * SLOTS) + 28.0;
    release_at[1] = edge_time(HELD_FRAMES * SLOTS) + 40.0;
    release_at[2] = edge_time(HELD_FRAMES * SLOTS + 8) + 10.0;
    release_at[3] = edge_time(HELD_FRAMES * SLOTS + 8) + 40.0;
    for (int c = 0; c < COPIES; c++) begin
      wait_until(release_at[c]);
      rst_n[c] = 1'b1;
    end
  endtask

  // look just after each clock edge and in the middle of each half
  task automatic watch();
    wait_until(1.0);
    look();
    for (int index = 0; edge_time(index) < release_at[COPIES-1] + CYCLES_AFTER * PERIOD; index++) begin
      wait_until(edge_time(index) + 1.0);
      look();
      wait_until(edge_time(index) + PERIOD / 4.0);
      look();
      wait_until(edge_time(index) + PERIOD / 2.0 + 1.0);
      look();
      wait_until(edge_time(index) + 3.0 * PERIOD / 4.0);
      look();
    end
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  endtask

  initial begin
    fork
      drive_clock();
      drive_sync();
      drive_cmp();
      drive_reset();
      watch();
    join
  end

endmodule
