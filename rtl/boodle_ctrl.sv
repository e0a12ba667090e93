// =================================================================================================
// rtl/boodle_ctrl.sv: BOODLE's sequencer, registers and monitors
// =================================================================================================
`timescale 1ns / 1ps

module boodle_ctrl #(
    parameter int unsigned PCLK_KHZ = 100000  // pclk frequency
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
                         S_LOST   = 4'd10,  // code frozen, wait for restart
                         S_HALT   = 4'd11,  // range error, wait for restart
                         S_MAN    = 4'd12,  // manual outside tracking
                         S_MB_OFF = 4'd13,  // band change: gate shut
                         S_MB_LD  = 4'd14,  // band change: band loads
                         S_MB_ON  = 4'd15;  // band change: tracking, gate shut

  localparam logic [1:0] M_CONT = 2'd0, M_EVERY = 2'd1, M_FROZEN = 2'd2, M_MANUAL = 2'd3;
  localparam logic [4:0] CODE_BAND = 5'd24;  // band search code
  localparam logic [4:0] CODE_MIN = 5'd2, CODE_MAX = 5'd29;  // lockable codes

  // APB byte addresses
  localparam logic [3:0] A_CTRL = 4'h0, A_STATUS = 4'h4, A_CODE = 4'h8, A_FREQ = 4'hC;
  // CTRL reset value of N
  localparam logic [2:0] N_RESET = 3'd2;

  // Window limits, clk_sar edges in 256 pclk cycles at 0.995 and 2.005 GHz (849 and 1711 at
  // 100 MHz). The 0.5 % guard keeps 1.0 and 2.0 GHz inside despite the count's quantisation.
  localparam int unsigned WIN_LO = (995000 * 256) / (3 * PCLK_KHZ);
  localparam int unsigned WIN_HI = (2005000 * 256 + 3 * PCLK_KHZ - 1) / (3 * PCLK_KHZ);
  localparam logic [15:0] CNT_LO = WIN_LO[15:0];
  localparam logic [15:0] CNT_HI = WIN_HI[15:0];

  // ================================================================ clk_sar domain
  // ---------------------------------------------------------------- configuration crossing
  // Taken only when the second and third flops agree, so that a CTRL write lands whole.
  localparam int CFG_W = 12;
  localparam logic [CFG_W-1:0] CFG_RESET = {M_CONT, N_RESET, 2'd0, CODE_BAND};
  logic [CFG_W-1:0] cfg_p;                 // CTRL fields (pclk)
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
  logic rq_q;                  // handshake request (pclk)
  logic rq_s1, rq_s2, rq_s3;   // request synchroniser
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
  logic nc_tgl_q;                  // NO_CLOCK toggle (pclk)
  logic [15:0] nc_cnt_q;           // count at NO_CLOCK (pclk)
  logic nc_s1, nc_s2, nc_ack_q;    // toggle synchroniser
  logic ret_seen, ret_served, ret_take;
  logic [15:0] rcnt_q;             // count at last restart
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
  // A restart after the count pclk saw at NO_CLOCK has already served the return (presetn
  // released before the clock starts). Both counts are held while NO_CLOCK waits, so the
  // 16-bit wrap-around compare is steady.
  assign ret_seen   = nc_s2 ^ nc_ack_q;
  assign rcnt_gap   = rcnt_q - nc_cnt_q;
  assign ret_served = !rcnt_gap[15] && (rcnt_gap != 16'd0);
  assign ret_take   = ret_seen & ~ret_served;

  // ---------------------------------------------------------------- the frequency counter
  logic [15:0] fbin_q, fgray_q;  // edge count, Gray copy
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
  logic [4:0]  code_q, code_d;       // binary code
  logic [1:0]  band_q, band_d;
  logic        lock_q, lock_d, track_q, track_d, oe_q, oe_d;
  logic        bfail_q, bfail_d;     // BAND_FAIL
  logic        vfail2_q, vfail2_d;   // VERIFY_FAIL
  logic        vfail_q, vfail_d;     // one verify failed
  logic        oneshot_q, oneshot_d; // one-shot restart
  logic        lol_tgl_q, lol_tgl_d; // loss-of-lock toggle
  logic        last_q, last_d;       // last update up
  logic [2:0]  run_q, run_d;         // equal updates in a row
  logic [2:0]  nupd_q, nupd_d;       // updates since lock, to 4
  logic        mb_man_q, mb_man_d;   // band change returns to S_MAN
  logic        rtk_tgl_q;            // restart toggle
  logic [6:0]  dcnt_q, dcnt_d;       // MODE 1 decision count
  logic signed [8:0] dsum_q, dsum_d; // MODE 1 decision sum
  logic [1:0]  mode_last_q;          // mode at last edge
  logic [31:0] scode_q;
  logic [6:0]  gray_q;               // Gray {band, code}
  logic        shift_up, shift_down; // thermometer shifts

  // SAR trial bit
  function automatic logic [4:0] trial_bit(input logic [3:0] s);
    case (s)
      S_SAR4:  trial_bit = 5'b10000;
      S_SAR3:  trial_bit = 5'b01000;
      S_SAR2:  trial_bit = 5'b00100;
      S_SAR1:  trial_bit = 5'b00010;
      default: trial_bit = 5'b00001;
    endcase
  endfunction

  // thermometer code
  function automatic logic [31:0] therm(input logic [4:0] c);
    therm = 32'hFFFF_FFFF << c;
  endfunction

  logic [4:0] kept;    // SAR code after decision
  logic [5:0] final_f; // F = R - 1, signed
  logic [4:0] f_code;  // F clamped at 0
  logic       f_out;   // F not lockable

  assign kept    = early ? code_q : (code_q & ~trial_bit(step_q));
  assign final_f = {1'b0, kept} - 6'd1;
  assign f_out   = final_f[5] || (final_f[4:0] < CODE_MIN) || (final_f[4:0] > CODE_MAX);
  assign f_code  = final_f[5] ? 5'd0 : final_f[4:0];

  // F above 29 in bands 0 to 2: the input slowed during acquisition
  logic       f_hi_step;
  assign f_hi_step = !final_f[5] && (final_f[4:0] > CODE_MAX) && (band_q != 2'd3);

  // MODE 1 window
  logic [6:0]        win_last;
  logic signed [8:0] dsum_now;
  assign win_last = 7'((8'd1 << n_c) - 8'd1);
  assign dsum_now = dsum_q + (early ? 9'sd1 : -9'sd1);

  // code update and loss of lock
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
    // MODE 0 loses lock at four equal updates right after lock, so that a wrong lock ends
    // early; a true lock never gives four. MODE 1 keeps eight, because its moves follow drift.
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
      // flush: band search, serves pending sources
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
      // pclk one-shot or clock's return
      oneshot_d = 1'b1;
      lock_d    = 1'b0;
      oe_d      = 1'b0;
      step_d    = S_LOST;
      if (ret_take && lock_q) lol_tgl_d = ~lol_tgl_q;  // counts as loss of lock
    end else begin
      case (step_q)
        S_BAND1, S_BAND2, S_SAR4, S_SAR3, S_SAR2, S_SAR1, S_SAR0, S_VERIFY, S_HALT: begin
          if (mode_c == M_MANUAL) begin
            step_d = S_MAN;  // bring-up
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
                  // No one frequency gives R = 31 here: search again once, as after a failed
                  // verify.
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
                  shift_up = 1'b1;  // first move, F + 1 = R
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
              S_HALT: ;  // hold until restart
              default: begin  // S_SAR4 .. S_SAR1
                code_d = kept | (trial_bit(step_q) >> 1);
                step_d = step_q + 4'd1;
              end
            endcase
          end
          if (mode_c == M_MANUAL) begin
            // line idle: load at once
            code_d  = man_code_c;
            band_d  = man_band_c;
            track_d = 1'b1;
            oe_d    = 1'b1;
          end
        end
        S_MAN: begin
          if (mode_c != M_MANUAL) begin
            // released unlocked: restart
            oneshot_d = 1'b1;
            oe_d      = 1'b0;
            step_d    = S_LOST;
          end else if (man_band_c != band_q) begin
            oe_d     = 1'b0;     // gate shuts first
            mb_man_d = 1'b1;
            step_d   = S_MB_OFF;
          end else begin
            shift_up   = man_code_c > code_q;
            shift_down = man_code_c < code_q;
          end
        end
        // A band switched while the line runs makes a runt at the spine. The gate is shut for a
        // whole step first, and the band loads in an acquisition step while rst_dcdl empties the
        // line.
        S_MB_OFF: begin
          band_d  = man_band_c;  // band and code whole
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
            oe_d     = 1'b0;     // gate shuts first
            mb_man_d = 1'b0;
            run_d    = 3'd0;
            step_d   = S_MB_OFF;
          end else if (mode_c == M_MANUAL) begin
            shift_up   = man_code_c > code_q;
            shift_down = man_code_c < code_q;
            run_d      = 3'd0;
          end else if (mode_c != mode_last_q) begin
            run_d = 3'd0;  // new mode, new run
          end else if (upd_lol) begin
            // loss of lock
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
              run_d = 3'd0;  // zero sum
            end
          end
        end
        default: ;  // S_LOST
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
      // restart report and count
      if (restart) begin
        rtk_tgl_q <= ~rtk_tgl_q;
        rcnt_q    <= fbin_q + 16'd1;
      end
      dcnt_q      <= dcnt_d;
      dsum_q      <= dsum_d;
      mode_last_q <= mode_c;
      // One bit moves a tracking step; acquisition loads the code while the line is idle.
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
  logic        rtk_s1, rtk_s2, rtk_s3;   // TCTRL restarts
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

  // Gray to binary
  function automatic logic [15:0] gray2bin(input logic [15:0] g);
    for (int i = 0; i < 16; i++) gray2bin[i] = ^(g >> i);
  endfunction

  logic        lol_ev;      // loss of lock
  logic        rtk_ev;      // TCTRL restart
  logic [15:0] fcnt_now;    // edge count in pclk
  logic        edge_seen;   // clk_sar edge this cycle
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
  logic       ctl_rtn_q;       // RETUNE
  logic [1:0] ctl_mode_q;
  logic [2:0] ctl_n_q;
  logic [1:0] ctl_mband_q;
  logic [4:0] ctl_mcode_q;
  logic       wr_restart;      // RESTART written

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
  logic        quiet;          // a restart source active
  logic        win_end;
  logic [7:0]  wcnt_q;         // window cycle
  logic [15:0] wbase_q;        // count at window start
  logic [15:0] freq_q;         // FREQ
  logic        clean_q;        // window still clean
  logic        prev_ok_q;      // last clean window valid
  logic [15:0] prev_q;         // last clean count
  logic        ref_ok_q;       // reference held
  logic [15:0] ref_q;
  logic        lock_was_q;     // lock_s2 delayed
  logic        slow_q, fast_q; // TOO_SLOW, TOO_FAST
  logic        nocl_q;         // NO_CLOCK
  logic [4:0]  idle_q;         // cycles without edge
  logic        rq_busy;        // handshake busy
  logic        pend_q;         // request waiting
  logic        req_new;        // new one-shot request
  logic        req_step, req_win;
  logic [15:0] cnt;            // window count
  logic [15:0] dev;            // |cnt - ref|
  logic        in_win;

  assign quiet   = ctl_rtn_q | pin_s2 | rq_q | pend_q | lol_ev | rtk_ev;
  assign win_end = (wcnt_q == 8'd255);
  assign cnt     = fcnt_now - wbase_q;
  assign dev     = (cnt > ref_q) ? cnt - ref_q : ref_q - cnt;
  assign in_win  = (cnt >= CNT_LO) && (cnt <= CNT_HI);

  // clean window judged
  logic judge;
  assign judge = win_end && clean_q && !quiet && !nocl_q && edge_seen;
  // 3 % rule, 100 = 64 + 32 + 4
  logic [22:0] dev100, ref3;
  assign dev100   = ({7'd0, dev} << 6) + ({7'd0, dev} << 5) + ({7'd0, dev} << 2);
  assign ref3     = ({7'd0, ref_q} << 1) + {7'd0, ref_q};
  assign req_step = judge && lock_s2 && ref_ok_q && (dev100 > ref3);
  // count back inside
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
      // A cycle without a clk_sar edge voids the window, so that a clock stopping inside it
      // does not latch TOO_SLOW.
      if (quiet || nocl_q || !edge_seen) begin
        clean_q   <= 1'b0;
        prev_ok_q <= 1'b0;
      end
      // TCTRL restart clears range
      if (rtk_ev) begin
        slow_q <= 1'b0;
        fast_q <= 1'b0;
      end
      // Any restart source voids the reference: at 2 GHz a loss of lock and the relock can pass
      // within two pclk cycles, unseen by lock_s2.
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
      if (!nocl_q) nc_cnt_q <= fcnt_now;
      // return acknowledged
      if (nocl_q && nca_s2 == nc_tgl_q) nocl_q <= 1'b0;
      // four-phase handshake
      if (rq_q && ack_s2) rq_q <= 1'b0;
      else if (!rq_busy && (pend_q || req_new)) rq_q <= 1'b1;
      if (!rq_busy) pend_q <= 1'b0;
      if (req_new && rq_busy) pend_q <= 1'b1;
    end
  end

  // ---------------------------------------------------------------- STATUS
  logic [3:0] lolc_q;        // LOL_COUNT
  logic       lol_any;       // any loss of lock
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
  logic        mon_err;       // monitor errors
  logic        nocl_live;     // NO_CLOCK at the pins
  logic [6:0]  cb_p;
  logic [15:0] ctrl_word, status_word, code_word;
  // Mixes nc_ack_q (clk_sar) with pclk flops. They change rarely and in turn, so the term does
  // not glitch while lock is high.
  assign nocl_live = nocl_q & (nc_ack_q ^ nc_tgl_q) & ~ret_served;
  assign mon_err   = nocl_live | slow_q | fast_q;
  // Gray to binary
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
  // gate shuts with restart
  assign oe        = oe_q & ~restart;
  // OBUF clear
  assign oe_clr    = ~presetn | nocl_live;
  // restart sources
  assign retune    = retune_pin | ctl_rtn_q | oneshot_q;

endmodule
