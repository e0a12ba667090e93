// BOODLE's logic: start-up sequence, two-bit band search, 5-bit SAR, verify step, tracking in four
// modes, lock and loss of lock, range errors and their kinds, the restart sources, an APB register
// block, and the pclk-domain frequency and activity monitors.
//
// Two clock domains (project conventions, "Timing of a step"; doc/registers.md is the contract):
//   clk_sar  one rising edge a step (three input cycles), from TCTRL, at the falling ck of C3.
//            At each rising clk_sar the logic takes `early` (1: line plus replica under one period,
//            the code must grow) and `restart` (TCTRL's flush cycle: band search starts anew).
//   pclk     the APB registers (CTRL, STATUS, CODE, FREQ) and the two monitors.
// presetn resets both domains asynchronously; clk_sar is held low by TCTRL while rstn is low, so
// its release is quiet in the clk_sar domain. Crossings: status and code into pclk by two flops
// (the code and band in Gray code); the configuration (MODE, N, MAN_BAND, MAN_CODE) into clk_sar by
// two flops and a third that it must equal (a CTRL write lands whole); restart requests from pclk
// by a four-phase handshake (requests that meet a busy handshake are merged, never lost); NO_CLOCK
// (with the count pclk saw as it latched), loss-of-lock events and each restart TCTRL took by
// toggles; clk_sar's edge count into pclk as a Gray counter.
//
// The sequence at each rising clk_sar (project conventions, "The logic's sequence"):
//   step 1      band 1 at code 24 (set under reset): early -> band 2, else band 0
//   step 2      early -> band + 1 (2 -> 3, 0 -> 1), else band stays; SAR trial code 16
//   steps 3-7   SAR bits 4..0, MSB first: keep the trial bit when early, set the next one
//   after 7     R = SAR result (largest early code), final code F = R - 1; F outside 2..29 is
//               range_err of kind BAND_FAIL and the logic halts, except F = 30 in band 0, 1 or 2:
//               band search judged code 24 late in that band, so the input slowed during
//               acquisition; band search starts again, as after a failed verify
//   step 8      verify: a single edge at F. Early: lock, track, oe rise, and the code takes this
//               early decision as its first tracking move (F + 1 = R). Late: acquisition restarts
//               at step 1; a second failed verify is range_err of kind VERIFY_FAIL (halt).
//   tracking    by CTRL.MODE: 0 early: code + 1, late: code - 1, each decision; 1 once every 2^N
//               decisions, by the sign of their sum (a zero sum holds the code); 2 frozen at the
//               lock code; 3 manual: the code walks to MAN_CODE one step a clk_sar edge with the
//               gate open and holds. Loss of lock counts code updates only: modes 0 and 1 (T4):
//               8 equal updates in a row, or the code at 31 pushed up or at 0 pushed down; in
//               MODE 0 also the 4th update after lock when it equals the three before it (the
//               verify's move the first, U6), so a wrong lock ends at the third tracking clk_sar
//               after the verify, 9 input cycles after lock rises. MODE 1 keeps 8.
//   band change MODE 3 with a MAN_BAND other than the band in use, while tracking or in manual
//               (U3): at e0 oe falls and the code freezes (to e3); OBUF's falling-edge flops shut
//               the gate within that whole tracking step; at e1 track falls and the band loads
//               (the next step is an acquisition step: rst_dcdl empties the line); at e2 track
//               rises, the gate still shut; at e3 oe rises. lock is not changed by it. Otherwise
//               the band changes only in acquisition (oe low) and at a restart.
//   manual      MODE 3 outside tracking (bring-up): at the next clk_sar the logic loads MAN_BAND
//               and MAN_CODE at once (the line is idle in acquisition) and raises track and oe,
//               with lock low. Leaving MODE 3 from there restarts acquisition (a one-shot).
//   restart     a one-shot (below) drops lock and oe at the edge where it rises, freezes the code,
//               and waits; TCTRL's flush brings `restart`, at which band search starts again.
//               Every clk_sar edge with `restart` high toggles a report to pclk and stores the
//               edge count (fbin_q + 1) at which it came (U1, U4).
// `scode` and `band` leave straight from flops: scode is a 32-bit thermometer register
// (scode[i] = 1 for i >= code), so exactly one bit changes a tracking step (design review R9).
//
// Restart sources (conventions, "Restart sources"; design review T3, U1, U4):
//   retune = retune_pin | CTRL.RETUNE | oneshot. The pin and the register bit are levels. `oneshot`
//   is a clk_sar flop, high from the rising clk_sar at which a one-shot source is taken to the
//   next one: loss of lock, leaving manual mode unlocked, the clock's return after NO_CLOCK, and
//   the pclk sources (a CTRL.RESTART write, the frequency monitor). A source met at an edge with
//   `restart` high is served by that restart and raises nothing. The clock's return is served
//   too, with no one-shot, when TCTRL's last restart came at a later clk_sar count than the one
//   pclk saw as NO_CLOCK latched (16-bit wrap-around compare; U4: presetn released before the
//   clock starts, the release flush is that restart). The return taken while the sequencer is
//   locked is a loss of lock (LOL_COUNT, counted at the return). Every restart TCTRL takes
//   reaches pclk (three flops, its edge `rtk_ev`) as a restart source of the monitors (U1), so a
//   retune_pin pulse shorter than a pclk period is never missed there.
//
// Monitors (pclk domain; they judge nothing while a restart source is active):
//   frequency   FREQ = clk_sar edges in the last window of 256 pclk cycles. A window is judged
//               only when no restart source (the pin, CTRL.RETUNE, a request, a loss of lock, a
//               restart TCTRL took) was seen in it, NO_CLOCK stayed low and every pclk cycle saw
//               a clk_sar edge (U2: a clock stopping inside the window leaves it unjudged). While
//               locked, a window more than 3 % from the reference count latched at lock restarts
//               acquisition (R1, S3). A count below the 0.995 GHz point is TOO_SLOW, above the
//               2.005 GHz point TOO_FAST: range_err of that kind and lock low while it lasts; a
//               count back inside restarts acquisition. A restart TCTRL took clears TOO_SLOW and
//               TOO_FAST and raises no such restart (U2).
//   activity    no clk_sar edge for 16 pclk cycles: NO_CLOCK, lock low, range_err and oe_clr high
//               at once; pclk keeps the count it saw then (nc_cnt_q follows the count while
//               NO_CLOCK is low, so the served comparison is steady). The second or third
//               clk_sar edge after the clock returns (two flops) takes a one-shot restart (R5),
//               which drops lock and oe, unless a later restart served the return (above).
//               NO_CLOCK acts on the pins until the edge that takes the return, and not at all
//               once it is served; the STATUS bit clears once pclk sees the return acknowledged.
`timescale 1ns / 1ps

module boodle_ctrl #(
    parameter int unsigned PCLK_KHZ = 100000  // pclk frequency: the monitor's window limits
) (
    input  logic        clk_sar,
    input  logic        restart,
    input  logic        early,
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [15:0] pwdata,
    input  logic        retune_pin,
    output logic [15:0] prdata,
    output logic [31:0] scode,
    output logic [1:0]  band,
    output logic        track,
    output logic        oe,
    output logic        oe_clr,
    output logic        retune,
    output logic        lock,
    output logic        range_err,
    output logic        pslverr
);

  // ================================================================ constants
  localparam logic [3:0] S_BAND1  = 4'd1,   // band test, band 1 at code 24
                         S_BAND2  = 4'd2,   // band test, band 2 or 0 at code 24
                         S_SAR4   = 4'd3,   // SAR steps: trial bit 4 .. 0
                         S_SAR3   = 4'd4,
                         S_SAR2   = 4'd5,
                         S_SAR1   = 4'd6,
                         S_SAR0   = 4'd7,
                         S_VERIFY = 4'd8,   // single edge at F = R - 1
                         S_TRACK  = 4'd9,   // tracking, by MODE
                         S_LOST   = 4'd10,  // a one-shot is out: code frozen, wait for restart
                         S_HALT   = 4'd11,  // range error: wait for a restart
                         S_MAN    = 4'd12,  // manual mode entered outside tracking (bring-up)
                         S_MB_OFF = 4'd13,  // manual band change: gate shut, code frozen (a step)
                         S_MB_LD  = 4'd14,  // manual band change: an acquisition step loads it
                         S_MB_ON  = 4'd15;  // manual band change: tracking, gate still shut

  localparam logic [1:0] M_CONT = 2'd0, M_EVERY = 2'd1, M_FROZEN = 2'd2, M_MANUAL = 2'd3;
  localparam logic [4:0] CODE_BAND = 5'd24;  // band search code (design review R8)
  localparam logic [4:0] CODE_MIN = 5'd2, CODE_MAX = 5'd29;  // lockable codes

  // APB: byte addresses of the four 32-bit slots
  localparam logic [3:0] A_CTRL = 4'h0, A_STATUS = 4'h4, A_CODE = 4'h8, A_FREQ = 4'hC;
  // CTRL's reset: N = 2, MAN_BAND = 0, MAN_CODE = 24, MODE 0, RETUNE 0
  localparam logic [2:0] N_RESET = 3'd2;

  // The frequency monitor's window limits, in clk_sar edges a window of 256 pclk cycles:
  // f_in / 3 * 256 / f_pclk at 0.995 and 2.005 GHz (a count below LO is TOO_SLOW, above HI
  // TOO_FAST); at 100 MHz 849 and 1711 (1.0 GHz reads 853.3, 2.0 GHz 1706.7).
  localparam int unsigned WIN_LO = (995000 * 256) / (3 * PCLK_KHZ);
  localparam int unsigned WIN_HI = (2005000 * 256 + 3 * PCLK_KHZ - 1) / (3 * PCLK_KHZ);
  localparam logic [15:0] CNT_LO = WIN_LO[15:0];
  localparam logic [15:0] CNT_HI = WIN_HI[15:0];

  // ================================================================ clk_sar domain
  // ---------------------------------------------------------------- configuration crossing
  // {mode[1:0], n[2:0], man_band[1:0], man_code[4:0]} from CTRL: two flops, then taken when the
  // second equals the third (all bits of one write have landed).
  localparam int CFG_W = 12;
  localparam logic [CFG_W-1:0] CFG_RESET = {M_CONT, N_RESET, 2'd0, CODE_BAND};
  logic [CFG_W-1:0] cfg_p;                 // pclk: CTRL's fields
  logic [CFG_W-1:0] cfg_s1, cfg_s2, cfg_s3, cfg_q;
  logic [1:0]       mode_c;
  logic [2:0]       n_c;
  logic [1:0]       man_band_c;
  logic [4:0]       man_code_c;

  always_ff @(posedge clk_sar or negedge presetn) begin
    if (!presetn) begin
      cfg_s1 <= CFG_RESET;
      cfg_s2 <= CFG_RESET;
      cfg_s3 <= CFG_RESET;
      cfg_q  <= CFG_RESET;
    end else begin
      cfg_s1 <= cfg_p;
      cfg_s2 <= cfg_s1;
      cfg_s3 <= cfg_s2;
      if (cfg_s2 == cfg_s3) cfg_q <= cfg_s3;
    end
  end
  assign {mode_c, n_c, man_band_c, man_code_c} = cfg_q;

  // ---------------------------------------------------------------- restart requests from pclk
  logic rq_q;                  // pclk: the request of the handshake
  logic rq_s1, rq_s2, rq_s3;   // clk_sar: its synchroniser; take = rising rq_s2
  logic take;

  always_ff @(posedge clk_sar or negedge presetn) begin
    if (!presetn) begin
      rq_s1 <= 1'b0;
      rq_s2 <= 1'b0;
      rq_s3 <= 1'b0;
    end else begin
      rq_s1 <= rq_q;
      rq_s2 <= rq_s1;
      rq_s3 <= rq_s2;
    end
  end
  assign take = rq_s2 & ~rq_s3;

  // ---------------------------------------------------------------- the clock's return
  // pclk toggles nc_tgl_q as NO_CLOCK rises; the first clk_sar edges after it (two flops) see the
  // toggle and take a one-shot restart (R5); nc_ack_q returns the toggle to pclk, which then
  // clears NO_CLOCK.
  logic nc_tgl_q;                  // pclk
  logic [15:0] nc_cnt_q;           // pclk: the clk_sar count pclk saw, held while NO_CLOCK
  logic nc_s1, nc_s2, nc_ack_q;    // clk_sar
  logic ret_seen, ret_served, ret_take;
  logic [15:0] rcnt_q;             // clk_sar: the edge count at the last restart TCTRL took
  logic [15:0] rcnt_gap;

  always_ff @(posedge clk_sar or negedge presetn) begin
    if (!presetn) begin
      nc_s1    <= 1'b0;
      nc_s2    <= 1'b0;
      nc_ack_q <= 1'b0;
    end else begin
      nc_s1    <= nc_tgl_q;
      nc_s2    <= nc_s1;
      nc_ack_q <= nc_s2;
    end
  end
  // A restart that TCTRL took at a later count than the one pclk saw as NO_CLOCK latched has
  // served the clock's return (U4: presetn released before the clock starts, NO_CLOCK latched
  // while the first clk_sar edges were still in pclk's synchroniser); otherwise the return takes
  // a one-shot restart when the toggle has crossed. nc_cnt_q stopped following the count a pclk
  // cycle before NO_CLOCK rose and rcnt_q moves only at restarts, so the comparison is steady
  // while NO_CLOCK waits for the clk_sar domain.
  assign ret_seen   = nc_s2 ^ nc_ack_q;
  assign rcnt_gap   = rcnt_q - nc_cnt_q;
  assign ret_served = !rcnt_gap[15] && (rcnt_gap != 16'd0);
  assign ret_take   = ret_seen & ~ret_served;

  // ---------------------------------------------------------------- the frequency counter
  logic [15:0] fbin_q, fgray_q;  // clk_sar edges since reset, and their Gray code
  always_ff @(posedge clk_sar or negedge presetn) begin
    if (!presetn) begin
      fbin_q  <= 16'd0;
      fgray_q <= 16'd0;
    end else begin
      fbin_q  <= fbin_q + 16'd1;
      fgray_q <= (fbin_q + 16'd1) ^ ((fbin_q + 16'd1) >> 1);
    end
  end

  // ---------------------------------------------------------------- the sequencer
  logic [3:0]  step_q, step_d;
  logic [4:0]  code_q, code_d;       // binary copy of the thermometer code
  logic [1:0]  band_q, band_d;
  logic        lock_q, lock_d, track_q, track_d, oe_q, oe_d;
  logic        bfail_q, bfail_d;     // range error: the SAR ended outside 2..29 (BAND_FAIL)
  logic        vfail2_q, vfail2_d;   // range error: verify failed twice (VERIFY_FAIL)
  logic        vfail_q, vfail_d;     // one verify failed since the last restart
  logic        oneshot_q, oneshot_d; // the one-shot restart source
  logic        lol_tgl_q, lol_tgl_d; // toggles at each loss of lock (counted in pclk)
  logic        last_q, last_d;       // direction of the last code update (1: up)
  logic [2:0]  run_q, run_d;         // equal code updates in a row, 0 (none yet) .. 7
  logic [2:0]  nupd_q, nupd_d;       // code updates since lock, the verify's move first (sat. 4)
  logic        mb_man_q, mb_man_d;   // the band change returns to S_MAN (else S_TRACK)
  logic        rtk_tgl_q;            // toggles at each restart TCTRL takes (U1)
  logic [6:0]  dcnt_q, dcnt_d;       // MODE 1: decisions in the current window
  logic signed [8:0] dsum_q, dsum_d; // MODE 1: their sum, early +1, late -1
  logic [1:0]  mode_last_q;          // the mode at the last edge (a change clears the run)
  logic [31:0] scode_q;
  logic [6:0]  gray_q;               // Gray copy of {band, code} for the CODE register
  logic        shift_up, shift_down; // tracking moves: the thermometer register shifts

  // the SAR's trial bit for steps 3..7 (bit 4 at step 3)
  function automatic logic [4:0] trial_bit(input logic [3:0] s);
    case (s)
      S_SAR4:  trial_bit = 5'b10000;
      S_SAR3:  trial_bit = 5'b01000;
      S_SAR2:  trial_bit = 5'b00100;
      S_SAR1:  trial_bit = 5'b00010;
      default: trial_bit = 5'b00001;
    endcase
  endfunction

  // thermometer code: scode[i] = 1 for i >= c (code c enters at cell c and passes c + 1 cells)
  function automatic logic [31:0] therm(input logic [4:0] c);
    therm = 32'hFFFF_FFFF << c;
  endfunction

  logic [4:0] kept;    // the SAR code with the trial bit kept (early) or dropped (late)
  logic [5:0] final_f; // F = R - 1, one bit wider to see R = 0
  logic [4:0] f_code;  // F, or 0 when R = 0
  logic       f_out;   // F outside the lockable codes

  assign kept    = early ? code_q : (code_q & ~trial_bit(step_q));
  assign final_f = {1'b0, kept} - 6'd1;
  assign f_out   = final_f[5] || (final_f[4:0] < CODE_MIN) || (final_f[4:0] > CODE_MAX);
  assign f_code  = final_f[5] ? 5'd0 : final_f[4:0];

  // F above the lockable codes in band 0, 1 or 2: band search judged code 24 late in that band,
  // so at one frequency R < 24; R = 31 means the input slowed during acquisition
  logic       f_hi_step;
  assign f_hi_step = !final_f[5] && (final_f[4:0] > CODE_MAX) && (band_q != 2'd3);

  // MODE 1: the window of 2^N decisions (N = 0 is stored as 1) and its sum with this decision
  logic [6:0]        win_last;
  logic signed [8:0] dsum_now;
  assign win_last = 7'((8'd1 << n_c) - 8'd1);
  assign dsum_now = dsum_q + (early ? 9'sd1 : -9'sd1);

  // one code update (modes 0 and 1): is it one, which way, and does it lose lock
  logic upd, upd_up, upd_lol;
  always_comb begin
    upd    = 1'b0;
    upd_up = early;
    if (mode_c == M_CONT) begin
      upd = 1'b1;
    end else if (mode_c == M_EVERY && dcnt_q >= win_last) begin
      upd    = (dsum_now != 9'sd0);
      upd_up = (dsum_now > 9'sd0);
    end
    // MODE 0 right after lock (U6): the fourth update equal to the three before it, when they
    // are the first four after lock, loses lock; later, and in MODE 1, the eighth
    upd_lol = upd && ((upd_up && code_q == 5'd31) || (!upd_up && code_q == 5'd0) ||
                      (run_q == 3'd7 && upd_up == last_q) ||
                      (mode_c == M_CONT && nupd_q == 3'd3 && run_q == 3'd3 &&
                       upd_up == last_q));
  end

  always_comb begin
    step_d     = step_q;
    code_d     = code_q;
    band_d     = band_q;
    lock_d     = lock_q;
    track_d    = track_q;
    oe_d       = oe_q;
    bfail_d    = bfail_q;
    vfail2_d   = vfail2_q;
    vfail_d    = vfail_q;
    oneshot_d  = 1'b0;
    lol_tgl_d  = lol_tgl_q;
    last_d     = last_q;
    run_d      = run_q;
    nupd_d     = nupd_q;
    mb_man_d   = mb_man_q;
    dcnt_d     = 7'd0;
    dsum_d     = 9'sd0;
    shift_up   = 1'b0;
    shift_down = 1'b0;

    if (restart) begin
      // TCTRL's flush cycle: start band search at once; a pending source is served by it
      step_d   = S_BAND1;
      code_d   = CODE_BAND;
      band_d   = 2'd1;
      lock_d   = 1'b0;
      track_d  = 1'b0;
      oe_d     = 1'b0;
      bfail_d  = 1'b0;
      vfail2_d = 1'b0;
      vfail_d  = 1'b0;
      run_d    = 3'd0;
    end else if (take || ret_take) begin
      // a pclk one-shot (CTRL.RESTART, the frequency monitor) or the clock's return: lock and
      // gate drop, the code freezes
      oneshot_d = 1'b1;
      lock_d    = 1'b0;
      oe_d      = 1'b0;
      step_d    = S_LOST;
      if (ret_take && lock_q) lol_tgl_d = ~lol_tgl_q;  // NO_CLOCK while locked: a loss of lock
    end else begin
      case (step_q)
        S_BAND1, S_BAND2, S_SAR4, S_SAR3, S_SAR2, S_SAR1, S_SAR0, S_VERIFY, S_HALT: begin
          if (mode_c == M_MANUAL) begin
            step_d = S_MAN;  // bring-up: leave acquisition (or the halt) for the manual code
          end else begin
            case (step_q)
              S_BAND1: begin
                band_d = early ? 2'd2 : 2'd0;
                step_d = S_BAND2;
              end
              S_BAND2: begin
                if (early) band_d = band_q + 2'd1;
                code_d = 5'd16;
                step_d = S_SAR4;
              end
              S_SAR0: begin
                code_d = f_code;
                if (f_hi_step && !vfail_q) begin
                  // R = 31 in a band whose code 24 band search judged late: no one frequency
                  // gives both, the input moved during acquisition. Band search starts again, as
                  // after a failed verify (a second failure halts).
                  vfail_d = 1'b1;
                  code_d  = CODE_BAND;
                  band_d  = 2'd1;
                  step_d  = S_BAND1;
                end else if (f_out) begin
                  bfail_d = 1'b1;
                  step_d  = S_HALT;
                end else begin
                  step_d = S_VERIFY;
                end
              end
              S_VERIFY: begin
                if (early) begin
                  lock_d   = 1'b1;
                  track_d  = 1'b1;
                  oe_d     = 1'b1;
                  vfail_d  = 1'b0;
                  shift_up = 1'b1;  // the verify's early decision is the first move: F + 1 = R
                  last_d   = 1'b1;
                  run_d    = 3'd1;
                  nupd_d   = 3'd1;
                  step_d   = S_TRACK;
                end else if (vfail_q) begin
                  vfail2_d = 1'b1;
                  step_d   = S_HALT;
                end else begin
                  vfail_d = 1'b1;
                  code_d  = CODE_BAND;
                  band_d  = 2'd1;
                  step_d  = S_BAND1;
                end
              end
              S_HALT: ;  // range error: hold until restart
              default: begin  // S_SAR4 .. S_SAR1
                code_d = kept | (trial_bit(step_q) >> 1);
                step_d = step_q + 4'd1;
              end
            endcase
          end
          if (mode_c == M_MANUAL) begin
            // the line is idle in acquisition: the manual code loads at once
            code_d  = man_code_c;
            band_d  = man_band_c;
            track_d = 1'b1;
            oe_d    = 1'b1;
          end
        end
        S_MAN: begin
          if (mode_c != M_MANUAL) begin
            // released without a verified lock: acquisition restarts through TCTRL's flush
            oneshot_d = 1'b1;
            oe_d      = 1'b0;
            step_d    = S_LOST;
          end else if (man_band_c != band_q) begin
            oe_d     = 1'b0;     // a new band: the gate shuts first (U3)
            mb_man_d = 1'b1;
            step_d   = S_MB_OFF;
          end else begin
            shift_up   = man_code_c > code_q;
            shift_down = man_code_c < code_q;
          end
        end
        // A new MAN_BAND while the line runs (U3): the gate shuts for a whole step with the code
        // frozen (OBUF's falling-edge flops close it), one acquisition step loads the band and
        // MAN_CODE while rst_dcdl empties the line, a tracking step follows with the gate still
        // shut, then oe.
        S_MB_OFF: begin
          band_d  = man_band_c;  // band and code load whole: the line is emptied in this step
          code_d  = man_code_c;
          track_d = 1'b0;
          run_d   = 3'd0;
          step_d  = S_MB_LD;
        end
        S_MB_LD: begin
          track_d = 1'b1;
          step_d  = S_MB_ON;
        end
        S_MB_ON: begin
          oe_d   = 1'b1;
          step_d = mb_man_q ? S_MAN : S_TRACK;
        end
        S_TRACK: begin
          if (mode_c == M_MANUAL && man_band_c != band_q) begin
            oe_d     = 1'b0;     // a new band: the gate shuts first (U3)
            mb_man_d = 1'b0;
            run_d    = 3'd0;
            step_d   = S_MB_OFF;
          end else if (mode_c == M_MANUAL) begin
            shift_up   = man_code_c > code_q;
            shift_down = man_code_c < code_q;
            run_d      = 3'd0;
          end else if (mode_c != mode_last_q) begin
            run_d = 3'd0;  // a new mode starts a new run and a new window
          end else if (upd_lol) begin
            // loss of lock: lock and gate drop, the code freezes, a one-shot restarts
            lock_d    = 1'b0;
            oe_d      = 1'b0;
            oneshot_d = 1'b1;
            lol_tgl_d = ~lol_tgl_q;
            step_d    = S_LOST;
          end else begin
            if (mode_c == M_EVERY && dcnt_q < win_last) begin
              dcnt_d = dcnt_q + 7'd1;
              dsum_d = dsum_now;
            end
            if (upd) begin
              shift_up   = upd_up;
              shift_down = !upd_up;
              run_d      = (run_q != 3'd0 && upd_up == last_q) ? run_q + 3'd1 : 3'd1;
              last_d     = upd_up;
              if (nupd_q != 3'd4) nupd_d = nupd_q + 3'd1;
            end else if (mode_c == M_EVERY && dcnt_q >= win_last) begin
              run_d = 3'd0;  // a zero sum: the loop sits centred, the run starts again
            end
          end
        end
        default: ;  // S_LOST: hold until restart
      endcase
      if (shift_up)   code_d = code_q + 5'd1;
      if (shift_down) code_d = code_q - 5'd1;
    end
  end

  always_ff @(posedge clk_sar or negedge presetn) begin
    if (!presetn) begin
      step_q      <= S_BAND1;
      code_q      <= CODE_BAND;
      band_q      <= 2'd1;
      lock_q      <= 1'b0;
      track_q     <= 1'b0;
      oe_q        <= 1'b0;
      bfail_q     <= 1'b0;
      vfail2_q    <= 1'b0;
      vfail_q     <= 1'b0;
      oneshot_q   <= 1'b0;
      lol_tgl_q   <= 1'b0;
      last_q      <= 1'b0;
      run_q       <= 3'd0;
      nupd_q      <= 3'd0;
      mb_man_q    <= 1'b0;
      rtk_tgl_q   <= 1'b0;
      rcnt_q      <= 16'd0;
      dcnt_q      <= 7'd0;
      dsum_q      <= 9'sd0;
      mode_last_q <= M_CONT;
      scode_q     <= therm(CODE_BAND);
      gray_q      <= {2'd1 ^ 2'd0, CODE_BAND ^ (CODE_BAND >> 1)};
    end else begin
      step_q      <= step_d;
      code_q      <= code_d;
      band_q      <= band_d;
      lock_q      <= lock_d;
      track_q     <= track_d;
      oe_q        <= oe_d;
      bfail_q     <= bfail_d;
      vfail2_q    <= vfail2_d;
      vfail_q     <= vfail_d;
      oneshot_q   <= oneshot_d;
      lol_tgl_q   <= lol_tgl_d;
      last_q      <= last_d;
      run_q       <= run_d;
      nupd_q      <= nupd_d;
      mb_man_q    <= mb_man_d;
      // every restart TCTRL takes is reported to pclk (U1); its count serves a pending clock's
      // return (U4)
      if (restart) begin
        rtk_tgl_q <= ~rtk_tgl_q;
        rcnt_q    <= fbin_q + 16'd1;
      end
      dcnt_q      <= dcnt_d;
      dsum_q      <= dsum_d;
      mode_last_q <= mode_c;
      // Tracking shifts the thermometer register by one bit; acquisition loads it while the
      // line is idle.
      if (shift_up)        scode_q <= {scode_q[30:0], 1'b0};
      else if (shift_down) scode_q <= {1'b1, scode_q[31:1]};
      else                 scode_q <= therm(code_d);
      gray_q      <= {band_d ^ (band_d >> 1), code_d ^ (code_d >> 1)};
    end
  end

  // ================================================================ pclk domain
  // ---------------------------------------------------------------- synchronisers
  logic        lock_s1, lock_s2, trk_s1, trk_s2, acq_s1, acq_s2;
  logic        bf_s1, bf_s2, vf_s1, vf_s2, lolt_s1, lolt_s2, lolt_s3, ack_s1, ack_s2;
  logic        nca_s1, nca_s2;
  logic        rtk_s1, rtk_s2, rtk_s3;   // TCTRL's restarts (U1)
  logic        pin_s1, pin_s2;
  logic [6:0]  cg_s1, cg_s2;     // Gray {band, code}
  logic [15:0] fg_s1, fg_s2, fg_s3;
  logic        acq_c;

  assign acq_c = (step_q >= S_BAND1) && (step_q <= S_VERIFY);

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      {lock_s1, lock_s2, trk_s1, trk_s2, acq_s1, acq_s2} <= '0;
      {bf_s1, bf_s2, vf_s1, vf_s2, lolt_s1, lolt_s2, lolt_s3, ack_s1, ack_s2} <= '0;
      {nca_s1, nca_s2} <= '0;
      {rtk_s1, rtk_s2, rtk_s3} <= '0;
      {pin_s1, pin_s2} <= '0;
      cg_s1 <= {2'd1, CODE_BAND ^ (CODE_BAND >> 1)};
      cg_s2 <= {2'd1, CODE_BAND ^ (CODE_BAND >> 1)};
      fg_s1 <= '0;
      fg_s2 <= '0;
      fg_s3 <= '0;
    end else begin
      lock_s1 <= lock_q;    lock_s2 <= lock_s1;
      trk_s1  <= track_q;   trk_s2  <= trk_s1;
      acq_s1  <= acq_c;     acq_s2  <= acq_s1;
      bf_s1   <= bfail_q;   bf_s2   <= bf_s1;
      vf_s1   <= vfail2_q;  vf_s2   <= vf_s1;
      lolt_s1 <= lol_tgl_q; lolt_s2 <= lolt_s1; lolt_s3 <= lolt_s2;
      ack_s1  <= rq_s2;     ack_s2  <= ack_s1;
      nca_s1  <= nc_ack_q;  nca_s2  <= nca_s1;
      rtk_s1  <= rtk_tgl_q; rtk_s2  <= rtk_s1;  rtk_s3 <= rtk_s2;
      pin_s1  <= retune_pin; pin_s2 <= pin_s1;
      cg_s1   <= gray_q;    cg_s2   <= cg_s1;
      fg_s1   <= fgray_q;   fg_s2   <= fg_s1;   fg_s3 <= fg_s2;
    end
  end

  // Gray to binary: bit i is the XOR of Gray bits i and above
  function automatic logic [15:0] gray2bin(input logic [15:0] g);
    for (int i = 0; i < 16; i++) gray2bin[i] = ^(g >> i);
  endfunction

  logic        lol_ev;      // a loss of lock in the clk_sar domain
  logic        rtk_ev;      // a restart that TCTRL took (U1)
  logic [15:0] fcnt_now;    // clk_sar edges since reset, as pclk sees them
  logic        edge_seen;   // at least one clk_sar edge since the last pclk cycle
  assign lol_ev    = lolt_s2 ^ lolt_s3;
  assign rtk_ev    = rtk_s2 ^ rtk_s3;
  assign fcnt_now  = gray2bin(fg_s2);
  assign edge_seen = fg_s2 != fg_s3;

  // ---------------------------------------------------------------- APB decode
  logic access, wr, rd, mapped, ro_hit;
  assign access = psel & penable;
  assign mapped = (paddr == A_CTRL) || (paddr == A_STATUS) || (paddr == A_CODE) ||
                  (paddr == A_FREQ);
  assign ro_hit = (paddr == A_CODE) || (paddr == A_FREQ);
  assign wr     = access & pwrite & mapped & ~ro_hit;
  assign rd     = psel & ~pwrite & mapped;
  assign pslverr = access & (~mapped | (pwrite & ro_hit));

  // ---------------------------------------------------------------- CTRL
  logic       ctl_rtn_q;       // RETUNE (level)
  logic [1:0] ctl_mode_q;
  logic [2:0] ctl_n_q;
  logic [1:0] ctl_mband_q;
  logic [4:0] ctl_mcode_q;
  logic       wr_restart;      // a write of CTRL with RESTART = 1

  assign wr_restart = wr && (paddr == A_CTRL) && pwdata[0];

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      ctl_rtn_q   <= 1'b0;
      ctl_mode_q  <= M_CONT;
      ctl_n_q     <= N_RESET;
      ctl_mband_q <= 2'd0;
      ctl_mcode_q <= CODE_BAND;
    end else if (wr && paddr == A_CTRL) begin
      ctl_rtn_q   <= pwdata[1];
      ctl_mode_q  <= pwdata[3:2];
      ctl_n_q     <= (pwdata[6:4] == 3'd0) ? 3'd1 : pwdata[6:4];
      ctl_mband_q <= pwdata[8:7];
      ctl_mcode_q <= pwdata[13:9];
    end
  end
  assign cfg_p = {ctl_mode_q, ctl_n_q, ctl_mband_q, ctl_mcode_q};

  // ---------------------------------------------------------------- monitors
  // A restart source is active: the levels (the pin synchronised, the register bit), a one-shot
  // request in flight, or a loss of lock just seen. The window it touches is not judged.
  logic        quiet;
  logic        win_end;
  logic [7:0]  wcnt_q;         // pclk cycles in the window, 0..255
  logic [15:0] wbase_q;        // fcnt_now at the window's start
  logic [15:0] freq_q;         // FREQ: the last window's count
  logic        clean_q;        // no restart source, no NO_CLOCK, not the first window
  logic        prev_ok_q;      // a clean window ended since the last restart source
  logic [15:0] prev_q;         // its count
  logic        ref_ok_q;       // the reference for the 3 % rule is held
  logic [15:0] ref_q;
  logic        lock_was_q;     // lock_s2 one pclk cycle ago
  logic        slow_q, fast_q; // TOO_SLOW, TOO_FAST
  logic        nocl_q;         // NO_CLOCK
  logic [4:0]  idle_q;         // pclk cycles with no clk_sar edge (saturates at 16)
  logic        rq_busy;        // the handshake is busy (request out or acknowledge not yet low)
  logic        pend_q;         // a request waits for the handshake
  logic        req_new;        // a pclk one-shot source fires this cycle
  logic        req_step, req_win;
  logic [15:0] cnt;            // this window's count (valid at win_end)
  logic [15:0] dev;            // |cnt - ref|
  logic        in_win;

  assign quiet   = ctl_rtn_q | pin_s2 | rq_q | pend_q | lol_ev | rtk_ev;
  assign win_end = (wcnt_q == 8'd255);
  assign cnt     = fcnt_now - wbase_q;
  assign dev     = (cnt > ref_q) ? cnt - ref_q : ref_q - cnt;
  assign in_win  = (cnt >= CNT_LO) && (cnt <= CNT_HI);

  // the judgements of a clean window, taken while nothing else is active
  logic judge;
  assign judge = win_end && clean_q && !quiet && !nocl_q && edge_seen;
  // 3 %: 100 |cnt - ref| > 3 ref (100 = 64 + 32 + 4), while locked and holding a reference
  logic [22:0] dev100, ref3;
  assign dev100   = ({7'd0, dev} << 6) + ({7'd0, dev} << 5) + ({7'd0, dev} << 2);
  assign ref3     = ({7'd0, ref_q} << 1) + {7'd0, ref_q};
  assign req_step = judge && lock_s2 && ref_ok_q && (dev100 > ref3);
  // a count back inside the window after a window outside it
  assign req_win  = judge && (slow_q || fast_q) && in_win;
  assign req_new  = wr_restart | req_step | req_win;
  assign rq_busy  = rq_q | ack_s2;

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      wcnt_q     <= 8'd0;
      wbase_q    <= 16'd0;
      freq_q     <= 16'd0;
      clean_q    <= 1'b0;
      prev_ok_q  <= 1'b0;
      prev_q     <= 16'd0;
      ref_ok_q   <= 1'b0;
      ref_q      <= 16'd0;
      lock_was_q <= 1'b0;
      slow_q     <= 1'b0;
      fast_q     <= 1'b0;
      nocl_q     <= 1'b0;
      nc_tgl_q   <= 1'b0;
      nc_cnt_q   <= 16'd0;
      idle_q     <= 5'd0;
      rq_q       <= 1'b0;
      pend_q     <= 1'b0;
    end else begin
      // window
      wcnt_q     <= wcnt_q + 8'd1;
      lock_was_q <= lock_s2;
      if (win_end) begin
        wbase_q <= fcnt_now;
        freq_q  <= cnt;
        clean_q <= 1'b1;
        if (judge) begin
          slow_q    <= cnt < CNT_LO;
          fast_q    <= cnt > CNT_HI;
          prev_q    <= cnt;
          prev_ok_q <= 1'b1;
          if (lock_s2 && !ref_ok_q) begin
            ref_q    <= cnt;
            ref_ok_q <= 1'b1;
          end
        end
      end
      // a restart source, NO_CLOCK, or a pclk cycle with no clk_sar edge (a clock stopping
      // inside the window, U2): the window is not judged
      if (quiet || nocl_q || !edge_seen) begin
        clean_q   <= 1'b0;
        prev_ok_q <= 1'b0;
      end
      // a restart that TCTRL took ends a range error of the monitor's without a restart (U2)
      if (rtk_ev) begin
        slow_q <= 1'b0;
        fast_q <= 1'b0;
      end
      // the reference: at lock, the last clean window when one ended since the last restart
      // source, else the next clean window. A restart source voids it (at 2 GHz a loss of lock
      // and the relock can pass within two pclk cycles, unseen by lock_s2).
      if (lock_s2 && !lock_was_q) begin
        ref_q    <= prev_q;
        ref_ok_q <= prev_ok_q;
      end
      if (!lock_s2 || req_step || quiet || nocl_q) ref_ok_q <= 1'b0;
      // activity
      if (edge_seen || ctl_rtn_q || pin_s2) idle_q <= 5'd0;
      else if (idle_q != 5'd16) idle_q <= idle_q + 5'd1;
      if (!nocl_q && idle_q == 5'd15 && !edge_seen && !ctl_rtn_q && !pin_s2) begin
        nocl_q   <= 1'b1;
        nc_tgl_q <= ~nc_tgl_q;
      end
      if (!nocl_q) nc_cnt_q <= fcnt_now;  // steady from the cycle before NO_CLOCK rises
      // the clk_sar domain took the return (lock and oe are low): NO_CLOCK clears
      if (nocl_q && nca_s2 == nc_tgl_q) nocl_q <= 1'b0;
      // restart requests: four-phase handshake; new requests wait while it is busy
      if (rq_q && ack_s2) rq_q <= 1'b0;
      else if (!rq_busy && (pend_q || req_new)) rq_q <= 1'b1;
      if (!rq_busy) pend_q <= 1'b0;
      if (req_new && rq_busy) pend_q <= 1'b1;
    end
  end

  // ---------------------------------------------------------------- STATUS
  logic [3:0] lolc_q;        // LOL_COUNT
  logic       lol_any;       // a loss of lock: the sequencer's (its own, and the clock's return
                             // taken while locked) or the 3 % rule's
  assign lol_any = lol_ev | req_step;

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      lolc_q <= 4'd0;
    end else begin
      if (wr && paddr == A_STATUS) lolc_q <= 4'd0;
      else if (lol_any && lolc_q != 4'd15) lolc_q <= lolc_q + 4'd1;
    end
  end

  // ---------------------------------------------------------------- outputs
  logic        mon_err;       // the monitors' errors as the pins see them
  logic        nocl_live;     // NO_CLOCK not yet taken back by the clk_sar domain
  logic [6:0]  cb_p;
  logic [15:0] ctrl_word, status_word, code_word;
  // NO_CLOCK acts on the pins until the clk_sar domain takes the clock's return (nc_ack_q
  // follows nc_tgl_q): at that edge lock and oe drop and the one-shot restarts, so the relock
  // needs no wait for pclk. Both flops change rarely and in turn: the comparison does not glitch
  // while lock is high.
  assign nocl_live = nocl_q & (nc_ack_q ^ nc_tgl_q) & ~ret_served;
  assign mon_err   = nocl_live | slow_q | fast_q;
  // Gray to binary for {band, code}
  assign cb_p = {cg_s2[6], cg_s2[6] ^ cg_s2[5],
                 cg_s2[4], cg_s2[4] ^ cg_s2[3], ^cg_s2[4:2], ^cg_s2[4:1], ^cg_s2[4:0]};

  assign ctrl_word   = {2'd0, ctl_mcode_q, ctl_mband_q, ctl_n_q, ctl_mode_q, ctl_rtn_q, 1'b0};
  assign status_word = {3'd0, trk_s2, lolc_q, nocl_q, vf_s2, bf_s2, fast_q, slow_q,
                        (bf_s2 | vf_s2 | nocl_q | slow_q | fast_q), acq_s2,
                        lock_s2 & ~(nocl_q | slow_q | fast_q)};
  assign code_word   = {9'd0, cb_p};

  always_comb begin
    prdata = 16'h0000;
    if (rd) begin
      case (paddr)
        A_CTRL:   prdata = ctrl_word;
        A_STATUS: prdata = status_word;
        A_CODE:   prdata = code_word;
        A_FREQ:   prdata = freq_q;
        default:  prdata = 16'h0000;
      endcase
    end
  end

  assign scode     = scode_q;
  assign band      = band_q;
  assign track     = track_q;
  assign lock      = lock_q & ~mon_err;
  assign range_err = bfail_q | vfail2_q | mon_err;
  // The gate shuts as soon as TCTRL raises restart (OBUF retimes it on dl_out's falling edges).
  assign oe        = oe_q & ~restart;
  // OBUF's retiming flops are cleared at once by reset and by NO_CLOCK.
  assign oe_clr    = ~presetn | nocl_live;
  // The restart sources (T3): two levels and the one-shot.
  assign retune    = retune_pin | ctl_rtn_q | oneshot_q;

endmodule
