`timescale 1ns / 1ps

module sar_tb;

  localparam real PERIOD = 62.5;
  localparam real FIRST_EDGE = 31.25;
  localparam real SYNC_DELAY = 25.0;
  localparam real AMPLITUDE = 0.25;
  localparam real SECTOR = 22.5;
  localparam real PI = 3.14159265358979323846;
  localparam int SLOTS = 16;
  localparam int FRAMES = 1100;
  localparam int EDGES = (FRAMES + 1) * SLOTS;
  localparam int SHOWN = 30;
  localparam int RESETS = 4;

  // comparator model for the zero-input decisions: an offset drawn at every reset, the offset
  // code's step and a decision noise smaller than one step
  localparam real OFS_STEP = 0.15e-3;
  localparam real OFFSET_SPAN = 6e-3;
  localparam real NOISE = 0.1e-3;
  localparam int MIDDLE = 64;

  // follower input requests
  localparam int SIGNAL = 0, REFERENCE = 1;
  localparam real SETTLE = 0.001;
  // a converting frame changes the request of each group four times, a search or reset frame fewer
  localparam int REQUEST_CHANGES = 8 * FRAMES * 9 / 10;

  // expectation of a frame's VALID pulse
  localparam int LOW = 0, EITHER = 1, HIGH = 2;

  typedef enum {NORMAL, MISSING, MOVED, EXTRA} sync_plan_t;

  logic       clk, rst_n, sync, cmp;
  logic       trk, az, svcm, si, sq, rvcm, cmp_clk, gate, boost, valid;
  logic [3:1] rpos, rneg, track;
  logic [6:0] ofs;
  logic [3:0] dout;

  sar_ctrl dut (
      .clk    (clk),
      .rst_n  (rst_n),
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

  int         failures = 0;
  int         checked = 0;
  integer     seed = 1;
  real        phase[FRAMES];
  sync_plan_t plan[FRAMES];
  int         stray_slot[FRAMES];
  real        reset_start[RESETS];
  real        reset_end[RESETS];
  bit         rise_seen[EDGES];
  bit         reset_seen[EDGES];
  bit         low_since_edge = 0;
  int         origin = -1;  // edge 0 of the logic's frame count, -1 while unknown
  int         accepted = -1;
  real        valid_rose = -1.0;
  real        level[1:7];
  real        i_in = 0.0, q_in = 0.0, i_held = 0.0, q_held = 0.0;
  real        offset = 0.0;
  int         search_origin = -1;  // edge 0 of the frame that searches the offset code
  int         low_slot = -1;       // logic slot of the last low half that was checked
  int         model_ofs = MIDDLE, model_count = 0;
  bit         model_known = 0;
  bit         decided = 0;
  logic       last_decision;
  int         decision_slot;
  bit         decision_in_search;
  int         request_changes = 0;
  int         request_held[2] = '{-1, -1};  // the single request of each group, -1 while unknown
  int         level_left[2] = '{0, 0};      // the last level request of each group
  real        zero_rose[2] = '{0.0, 0.0};

  // time helpers
  function automatic real edge_time(int index);
    return FIRST_EDGE + index * PERIOD;
  endfunction

  function automatic int edge_index(real t);
    return $rtoi($floor((t - FIRST_EDGE) / PERIOD + 1e-6));
  endfunction

  function automatic bit on_edge(real t, real shift);
    real position;
    position = (t - FIRST_EDGE - shift) / PERIOD;
    return position - $floor(position + 0.5) < 1e-6 && $floor(position + 0.5) - position < 1e-6;
  endfunction

  task automatic wait_until(real t);
    if (t > $realtime) #(t - $realtime);
  endtask

  task automatic fail(string what);
    failures++;
    if (failures <= SHOWN) $display("%0.3f ns: %s", $realtime, what);
  endtask

  // stimulus plan
  task automatic make_plan();
    int k;
    for (int n = 0; n < FRAMES; n++) begin
      plan[n] = NORMAL;
      stray_slot[n] = 0;
      if (n >= 3 && n < 3 + 3 * SLOTS) begin
        k = (n - 3) / 3;
        phase[n] = k * SECTOR + ((n - 3) % 3 - 1) * 0.01;
        if (phase[n] < 0.0) phase[n] += 360.0;
      end else phase[n] = $unsigned($random(seed)) * 360.0 / 4294967296.0;
    end

    plan[200] = MISSING;
    plan[300] = MISSING;
    plan[301] = MISSING;
    plan[400] = MOVED;
    stray_slot[400] = 7;
    plan[500] = MOVED;
    stray_slot[500] = 1;
    plan[600] = MOVED;
    stray_slot[600] = 14;
    plan[700] = EXTRA;
    stray_slot[700] = 11;
    plan[750] = EXTRA;
    stray_slot[750] = 3;
    plan[1000] = MISSING;
    plan[1001] = MOVED;
    stray_slot[1001] = 9;

    // power-up, a reset across a frame boundary, one inside a frame, and one released in slot 0
    reset_start[0] = 0.0;
    reset_end[0] = edge_time(5) + 40.0;
    reset_start[1] = edge_time(800 * SLOTS + 8) + 17.3;
    reset_end[1] = edge_time(801 * SLOTS + 2) + 40.0;
    reset_start[2] = edge_time(900 * SLOTS + 3) + 20.0;
    reset_end[2] = edge_time(900 * SLOTS + 11) + 3.0;
    reset_start[3] = edge_time(950 * SLOTS + 6) + 30.0;
    reset_end[3] = edge_time(951 * SLOTS) + 10.0;

    for (int j = 1; j <= 7; j++) level[j] = AMPLITUDE * $cos(j * PI / 8.0);
  endtask

  // clock
  initial begin
    clk = 1'b0;
    forever #(PERIOD / 2.0) clk = ~clk;
  end

  // stimulus
  task automatic sync_pulse(int frame, int slot);
    int sampled;
    sampled = frame * SLOTS + slot + 1;
    wait_until(edge_time(sampled - 1) + SYNC_DELAY);
    sync = 1'b1;
    wait_until(edge_time(sampled) + 1.0);
    if (rst_n === 1'b1) begin
      rise_seen[sampled] = 1'b1;
      if (origin < 0) search_origin = sampled - 1;
      origin = sampled - 1;
    end
    wait_until(edge_time(sampled) + SYNC_DELAY);
    sync = 1'b0;
  endtask

  task automatic drive_sync();
    sync = 1'b0;
    for (int n = 0; n < FRAMES; n++) begin
      if (plan[n] == NORMAL || plan[n] == EXTRA) sync_pulse(n, 0);
      if (plan[n] == MOVED || plan[n] == EXTRA) sync_pulse(n, stray_slot[n]);
    end
  endtask

  task automatic drive_phase();
    for (int n = 0; n < FRAMES; n++) begin
      if (n > 0) wait_until(edge_time((n - 1) * SLOTS + 8) + 10.0);
      i_in = AMPLITUDE * $cos(phase[n] * PI / 180.0);
      q_in = AMPLITUDE * $sin(phase[n] * PI / 180.0);
    end
  endtask

  // a nonblocking assignment at time zero lets the logic see the falling edge of rst_n
  task automatic drive_reset();
    rst_n <= 1'b0;
    for (int r = 0; r < RESETS; r++) begin
      if (r > 0) begin
        wait_until(reset_start[r]);
        rst_n = 1'b0;
      end
      wait_until(reset_end[r]);
      rst_n = 1'b1;
    end
  endtask

  always @(negedge rst_n) begin
    low_since_edge = 1'b1;
    origin = -1;
    search_origin = -1;
    model_known = 0;
    decided = 0;
  end

  always @(posedge rst_n) offset = ($unsigned($random(seed)) / 4294967296.0 * 2.0 - 1.0) * OFFSET_SPAN;

  always @(posedge clk) begin
    if (edge_index($realtime) >= 0 && edge_index($realtime) < EDGES)
      reset_seen[edge_index($realtime)] = low_since_edge || rst_n !== 1'b1;
    low_since_edge = 1'b0;
  end

  // analog front end
  always @(negedge trk) begin
    i_held = i_in;
    q_held = q_in;
  end

  // icarus miscounts $countones and $isunknown of a concatenation, so it is passed as a vector
  function automatic int ones(logic [31:0] bits);
    return $countones(bits);
  endfunction

  function automatic bit unknown(logic [31:0] bits);
    return ^bits === 1'bx;
  endfunction

  function automatic logic decision();
    real signal, reference;
    if (az !== 1'b0 || unknown({svcm, si, sq, rvcm, rpos, rneg})) return 1'bx;
    if (ones({svcm, si, sq}) != 1 || ones({rvcm, rpos, rneg}) != 1) return 1'bx;
    if (svcm && rvcm) begin
      if ($isunknown(ofs)) return 1'bx;
      return offset + (int'(ofs) - MIDDLE) * OFS_STEP + ($unsigned($random(seed)) / 4294967296.0 * 2.0 - 1.0) * NOISE > 0.0;
    end
    signal = sq ? q_held : si ? i_held : 0.0;
    reference = 0.0;
    for (int k = 1; k <= 3; k++) begin
      if (rpos[k]) reference = level[k];
      if (rneg[k]) reference = -level[k];
    end
    return signal > reference;
  endfunction

  initial cmp = 1'bx;

  always @(posedge cmp_clk) begin
    if (clk !== 1'b0 || !on_edge($realtime, PERIOD / 2.0))
      fail("cmp_clk rose away from a falling CLK16 edge");
    else if (origin >= 0 && rst_n === 1'b1 && !firing_slot(logic_slot($realtime), searching($realtime)))
      fail($sformatf("cmp_clk fired in slot %0d", logic_slot($realtime)));
    last_decision = decision();
    decided = origin >= 0 && rst_n === 1'b1;
    decision_slot = logic_slot($realtime);
    decision_in_search = searching($realtime);
    cmp <= #2 last_decision;
  end

  // offset code model: the search keeps a trial bit where the zero-input decision came out low, then
  // an up/down counter of four steps the code by one
  task automatic count_decision(logic high);
    if (high && model_count == -3) begin
      model_count = 0;
      if (model_ofs > 0) model_ofs--;
    end else if (!high && model_count == 3) begin
      model_count = 0;
      if (model_ofs < 127) model_ofs++;
    end else model_count += high ? -1 : 1;
  endtask

  always @(posedge clk) begin
    if (origin >= 0 && rst_n === 1'b1 && searching($realtime) && logic_slot($realtime) == 4) begin
      model_ofs = 1 << 6;
      model_count = 0;
      model_known = 1;
    end else if (decided && model_known) begin
      if (decision_in_search && decision_slot >= 4 && decision_slot <= 10) begin
        if (last_decision) model_ofs &= ~(1 << (10 - decision_slot));
        if (decision_slot < 10) model_ofs |= 1 << (9 - decision_slot);
      end else if (decision_in_search || decision_slot == 4) count_decision(last_decision);
    end
    decided = 0;
    if (origin >= 0 && rst_n === 1'b1 && search_origin >= 0 && edge_index($realtime) == search_origin + 13 &&
        (int'(ofs) - balance() > 2 || balance() - int'(ofs) > 2))
      fail($sformatf("search ended at code %0d, balance %0.2f", ofs, balance()));
  end

  function automatic real balance();
    return MIDDLE - offset / OFS_STEP;
  endfunction

  // frame expectations
  // a frame is trusted when its SYNC was taken at edge 1, nothing else was taken and no reset came
  // before edge 13, and the SYNC taken before it, with no reset since, was also at edge 1 of a frame.
  // VALID is required once the two frames before were undisturbed, and optional in between
  function automatic bit trusted(int n);
    int first;
    first = n * SLOTS + 1;
    if (!rise_seen[first]) return 0;
    for (int g = first + 1; g <= n * SLOTS + 13; g++) if (rise_seen[g] || reset_seen[g]) return 0;
    for (int g = first; g >= 0; g--) begin
      if (g < first && rise_seen[g]) return g % SLOTS == 1;
      if (reset_seen[g]) return 0;
    end
    return 0;
  endfunction

  function automatic bit disturbed(int n);
    for (int g = n * SLOTS; g < (n + 1) * SLOTS; g++)
      if (reset_seen[g] || rise_seen[g] != (g == n * SLOTS + 1)) return 1;
    return 0;
  endfunction

  function automatic int expected_valid(int n);
    if (!trusted(n)) return LOW;
    if (n >= 2 && !disturbed(n - 1) && !disturbed(n - 2)) return HIGH;
    return EITHER;
  endfunction

  // an ideal comparator has no defined answer on a sector edge, so either neighbour is taken there
  function automatic bit code_fits(real phi, logic [3:0] code);
    real position;
    int  nearest;
    if ($isunknown(code)) return 0;
    position = phi / SECTOR;
    nearest = $rtoi($floor(position + 0.5));
    if (position - nearest < 1e-9 && nearest - position < 1e-9)
      return code == nearest % SLOTS || code == (nearest + SLOTS - 1) % SLOTS;
    return code == $rtoi($floor(position)) % SLOTS;
  endfunction

  task automatic judge(int n);
    int expectation;
    expectation = expected_valid(n);
    if (valid === 1'b1) begin
      accepted = n;
      if (expectation == LOW) fail($sformatf("frame %0d: VALID in a frame that cannot be trusted", n));
      else begin
        checked++;
        if (!code_fits(phase[n], dout))
          fail($sformatf("frame %0d: DOUT %0d at phase %0.4f deg, sector %0d", n, dout, phase[n],
                         $rtoi($floor(phase[n] / SECTOR))));
      end
    end else if (valid !== 1'b0) fail($sformatf("frame %0d: VALID unknown", n));
    else if (expectation == HIGH) fail($sformatf("frame %0d: no VALID", n));
  endtask

  task automatic judge_frames();
    for (int n = 0; n < FRAMES; n++) begin
      wait_until(edge_time(n * SLOTS + 13) + 5.0);
      judge(n);
    end
    wait_until(edge_time(FRAMES * SLOTS));
    if (request_changes < REQUEST_CHANGES) fail($sformatf("only %0d request changes seen", request_changes));
    if (failures > SHOWN) $display("only the first %0d failures are listed", SHOWN);
    $display("failures = %0d", failures);
    $display("checked = %0d", checked);
    $display("request_changes = %0d", request_changes);
    $finish;
  endtask

  // protocol
  function automatic bit firing_slot(int slot, bit search);
    return search ? slot >= 4 && slot <= 12 : slot == 4 || slot == 6 || slot == 8 || slot == 10 || slot == 12;
  endfunction

  // slots 1 to 12 of the frame begun by the first SYNC after reset
  function automatic bit searching(real t);
    int g;
    g = edge_index(t);
    return search_origin >= 0 && g > search_origin && g < search_origin + 13;
  endfunction

  function automatic int logic_slot(real t);
    return (edge_index(t) - origin) % SLOTS;
  endfunction

  function automatic string schedule_name(int position);
    case (position)
      10: return "trk";
      13: return "gate";
      12: return "boost";
      11: return "offset code";
      9: return "az";
      8: return "track[3]";
      7: return "track[2]";
      6: return "track[1]";
      5: return "cmp_clk";
      4: return "sq";
      3: return "si";
      2: return "rvcm";
      1: return "rpos[2] | rneg[2]";
      default: return "odd level";
    endcase
  endfunction

  task automatic check_schedule(bit second);
    int          s;
    bit          step2, step3, search, convert, gate_open;
    logic [13:0] actual, wanted;
    string       half;
    s = logic_slot($realtime);
    search = searching($realtime);
    convert = !search;
    half = second ? "second" : "first";
    step2 = convert && (s == 9 && second || s == 10);
    step3 = convert && (s == 11 && second || s == 12);
    gate_open = second ? s >= 14 || s <= 2 : low_slot >= 14 || low_slot >= 0 && low_slot <= 2;
    actual = {gate, boost, ofs !== 7'(model_ofs) && model_known, trk, az, track, cmp_clk, sq, si, rvcm,
              rpos[2] | rneg[2], rpos[1] | rpos[3] | rneg[1] | rneg[3]};
    wanted = {gate_open || !second && low_slot < 0 && gate, s >= 3 && s <= 12,
              1'b0, s >= 13 || s <= 3, s >= 13 || s <= 3, s == 2, s == 1, s == 0, second && firing_slot(s, search),
              convert && (s == 5 && second || s == 6), convert && (s == 7 && second || s >= 8 && s <= 12),
              !(step2 || step3), step2, step3};
    low_slot = second ? s : -1;
    if (actual !== wanted)
      for (int b = 13; b >= 0; b--)
        if (actual[b] !== wanted[b])
          fail($sformatf("%s is %b in slot %0d, %s half", schedule_name(b), actual[b], s, half));
  endtask

  // break-before-make rule
  // The switch drivers close a level switch only after the zero request of its input has fallen. Each
  // group must therefore be one-hot with the zero request as its idle state, and two different levels
  // must have at least half a CLK16 period of zero request between them. A group is judged 1 ps after
  // it changes, because the continuous assignments pass through two-hot states of zero length.
  function automatic int single_request(logic [6:0] bits);
    if (unknown(bits) || ones(bits) != 1) return -1;
    for (int b = 0; b < 7; b++) if (bits[b]) return b;
    return -1;
  endfunction

  function automatic string request_name(int group, int request);
    if (group == SIGNAL) return request == 0 ? "svcm" : request == 1 ? "si" : "sq";
    if (request == 0) return "rvcm";
    return $sformatf("%s[%0d]", request <= 3 ? "rpos" : "rneg", (request - 1) % 3 + 1);
  endfunction

  task automatic check_requests(int group, logic [6:0] bits);
    int    request, held;
    string name;
    request = single_request(bits);
    held = request_held[group];
    name = group == SIGNAL ? "signal" : "reference";
    if (request < 0) begin
      fail($sformatf("%s requests are %b, not exactly one", name, bits));
      request_held[group] = -1;
      return;
    end
    if (request == held) return;

    if (held >= 0) request_changes++;
    if (request == 0) zero_rose[group] = $realtime;
    else if (held > 0)
      fail($sformatf("%s went to %s with no zero request between", request_name(group, held),
                     request_name(group, request)));
    else if (held == 0 && level_left[group] > 0 && request != level_left[group] &&
             $realtime - zero_rose[group] < PERIOD / 2.0 - 1e-3)
      fail($sformatf("%s went to %s after %0.3f ns of %s", request_name(group, level_left[group]),
                     request_name(group, request), $realtime - zero_rose[group], request_name(group, 0)));
    if (request > 0) level_left[group] = request;
    request_held[group] = request;
  endtask

  always @(svcm or si or sq) begin
    #(SETTLE);
    check_requests(SIGNAL, {sq, si, svcm});
  end

  always @(rvcm or rpos or rneg) begin
    #(SETTLE);
    check_requests(REFERENCE, {rneg, rpos, rvcm});
  end

  task automatic check_half();
    int g;
    g = edge_index($realtime);
    if (unknown({trk, az, svcm, si, sq, rvcm, rpos, rneg, track, cmp_clk, gate, boost, ofs, dout, valid}))
      fail("unknown output");
    else begin
      if (valid && !(g % SLOTS == 13 && g / SLOTS == accepted))
        fail($sformatf("VALID high in frame %0d, slot %0d", g / SLOTS, g % SLOTS));
      if (rst_n === 1'b1 && origin >= 0) check_schedule(clk === 1'b0);
      else low_slot = -1;
    end
  endtask

  always @(clk) begin
    #(PERIOD / 4.0);
    check_half();
  end

  always @(posedge valid) begin
    valid_rose = $realtime;
    if (clk !== 1'b1 || !on_edge($realtime, 0.0)) fail("VALID rose away from a rising CLK16 edge");
  end

  always @(negedge valid)
    if (rst_n === 1'b1 && valid_rose >= 0.0 && ($realtime - valid_rose - PERIOD > 1e-3 || PERIOD - $realtime + valid_rose > 1e-3))
      fail($sformatf("VALID high for %0.3f ns", $realtime - valid_rose));

  initial begin
    make_plan();
    fork
      drive_reset();
      drive_sync();
      drive_phase();
      judge_frames();
    join
  end

endmodule
