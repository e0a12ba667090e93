// BOODLE's logic: start-up sequence, two-bit band search, 5-bit SAR, verify step, +-1 tracking,
// lock and loss of lock, range errors, and a minimal APB register block.
//
// Two clock domains:
//   clk_sar  one rising edge a step (three input cycles), from TCTRL, at the falling ck of C3.
//            At each rising clk_sar the logic takes `early` (1: line plus replica under one period,
//            the code must grow) and `restart` (TCTRL's synchronised retune, seen in the flush cycle).
//   pclk     the APB registers: control (retune), status (lock, range_err, kind, band, code).
// presetn resets both domains asynchronously; clk_sar is held low by TCTRL while rstn is low, so its
// release is quiet in the clk_sar domain.
//
// The sequence at each rising clk_sar (project conventions, "The logic's sequence"):
//   step 1      band 1 at code 24 (set under reset): early -> band 2, else band 0
//   step 2      early -> band + 1 (2 -> 3, 0 -> 1), else band stays; SAR trial code 16
//   steps 3-7   SAR bits 4..0, MSB first: keep the trial bit when early, set the next one
//   after 7     R = SAR result (largest early code), final code F = R - 1; F outside 2..29 is
//               range_err (kind TOO_SLOW above 29, TOO_FAST below 2) and the logic halts
//   step 8      verify: a single edge at F. Early: lock, track, oe rise, and the code takes this
//               early decision as its first tracking move (F + 1 = R). Late: acquisition restarts
//               at step 1; a second failed verify is range_err (kind VERIFY) and the logic halts.
//   tracking    early: code + 1, late: code - 1, one scode bit a step (thermometer shift).
//               Loss of lock (8 equal decisions in a row, or the code at 31 pushed up or at 0
//               pushed down): lock falls, the code freezes and `retune` rises; TCTRL's restart
//               sequence brings `restart`, at which the logic starts band search again.
// `scode` and `band` leave straight from flops: scode is a 32-bit thermometer register
// (scode[i] = 1 for i >= code), so exactly one bit changes a tracking step (design review R9).
`timescale 1ns / 1ps

module boodle_ctrl (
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
    output logic [15:0] prdata,
    output logic [31:0] scode,
    output logic [1:0]  band,
    output logic        track,
    output logic        oe,
    output logic        oe_clr,
    output logic        retune,
    output logic        lock,
    output logic        range_err
);

  // ---------------------------------------------------------------- clk_sar domain: the sequencer
  localparam logic [3:0] S_BAND1  = 4'd1,   // band test, band 1 at code 24
                         S_BAND2  = 4'd2,   // band test, band 2 or 0 at code 24
                         S_SAR4   = 4'd3,   // SAR steps: trial bit 4 .. 0
                         S_SAR3   = 4'd4,
                         S_SAR2   = 4'd5,
                         S_SAR1   = 4'd6,
                         S_SAR0   = 4'd7,
                         S_VERIFY = 4'd8,   // single edge at F = R - 1
                         S_TRACK  = 4'd9,   // +-1 tracking
                         S_LOST   = 4'd10,  // loss of lock: code frozen, retune out, wait for restart
                         S_HALT   = 4'd11;  // range error: wait for a restart

  localparam logic [1:0] K_NONE = 2'd0, K_TOO_SLOW = 2'd1, K_TOO_FAST = 2'd2, K_VERIFY = 2'd3;
  localparam logic [4:0] CODE_BAND = 5'd24;  // band search code (design review R8)
  localparam logic [4:0] CODE_MIN = 5'd2, CODE_MAX = 5'd29;  // lockable codes

  logic [3:0]  step_q;
  logic [4:0]  code_q;         // binary copy of the thermometer code
  logic [1:0]  band_q;
  logic        lock_q, track_q, oe_q, err_q, vfail_q, lol_q, last_q;
  logic [1:0]  kind_q;
  logic [2:0]  run_q;          // equal decisions in a row, 1..7
  logic [31:0] scode_q;
  logic [4:0]  gray_q;         // Gray copy of the code for the status register's synchroniser

  // next-state signals
  logic [3:0]  step_d;
  logic [4:0]  code_d;
  logic [1:0]  band_d;
  logic        lock_d, track_d, oe_d, err_d, vfail_d, lol_d, last_d;
  logic [1:0]  kind_d;
  logic [2:0]  run_d;
  logic        shift_up, shift_down;  // tracking moves: the thermometer register shifts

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

  logic [4:0] kept;   // the SAR code with the trial bit kept (early) or dropped (late)
  logic [5:0] final_f; // F = R - 1, one bit wider to see R = 0
  logic [4:0] f_code;  // F, or 0 when R = 0
  logic       f_low, f_high;

  assign kept    = early ? code_q : (code_q & ~trial_bit(step_q));
  assign final_f = {1'b0, kept} - 6'd1;
  assign f_low   = final_f[5] || (final_f[4:0] < CODE_MIN);  // too fast: F below 2
  assign f_high  = !final_f[5] && (final_f[4:0] > CODE_MAX); // too slow: F above 29
  assign f_code  = final_f[5] ? 5'd0 : final_f[4:0];

  always_comb begin
    step_d     = step_q;
    code_d     = code_q;
    band_d     = band_q;
    lock_d     = lock_q;
    track_d    = track_q;
    oe_d       = oe_q;
    err_d      = err_q;
    kind_d     = kind_q;
    vfail_d    = vfail_q;
    lol_d      = lol_q;
    last_d     = last_q;
    run_d      = run_q;
    shift_up   = 1'b0;
    shift_down = 1'b0;

    if (restart) begin
      // TCTRL's flush cycle: start band search at once
      step_d  = S_BAND1;
      code_d  = CODE_BAND;
      band_d  = 2'd1;
      lock_d  = 1'b0;
      track_d = 1'b0;
      oe_d    = 1'b0;
      err_d   = 1'b0;
      kind_d  = K_NONE;
      vfail_d = 1'b0;
      lol_d   = 1'b0;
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
        S_SAR4, S_SAR3, S_SAR2, S_SAR1: begin
          code_d = kept | (trial_bit(step_q) >> 1);
          step_d = step_q + 4'd1;
        end
        S_SAR0: begin
          code_d = f_code;
          if (f_low || f_high) begin
            err_d  = 1'b1;
            kind_d = f_high ? K_TOO_SLOW : K_TOO_FAST;
            step_d = S_HALT;
          end else begin
            step_d = S_VERIFY;
          end
        end
        S_VERIFY: begin
          if (early) begin
            lock_d     = 1'b1;
            track_d    = 1'b1;
            oe_d       = 1'b1;
            vfail_d    = 1'b0;
            code_d     = code_q + 5'd1;  // the verify's early decision is the first tracking move
            shift_up   = 1'b1;
            last_d     = 1'b1;
            run_d      = 3'd1;
            step_d     = S_TRACK;
          end else if (vfail_q) begin
            err_d  = 1'b1;
            kind_d = K_VERIFY;
            step_d = S_HALT;
          end else begin
            vfail_d = 1'b1;
            code_d  = CODE_BAND;
            band_d  = 2'd1;
            step_d  = S_BAND1;
          end
        end
        S_TRACK: begin
          if ((early && code_q == 5'd31) || (!early && code_q == 5'd0) ||
              (early == last_q && run_q == 3'd7)) begin
            lock_d = 1'b0;
            lol_d  = 1'b1;
            step_d = S_LOST;
          end else begin
            code_d     = early ? code_q + 5'd1 : code_q - 5'd1;
            shift_up   = early;
            shift_down = !early;
            run_d      = (early == last_q) ? run_q + 3'd1 : 3'd1;
            last_d     = early;
          end
        end
        default: ;  // S_LOST, S_HALT: hold until restart
      endcase
    end
  end

  always_ff @(posedge clk_sar or negedge presetn) begin
    if (!presetn) begin
      step_q  <= S_BAND1;
      code_q  <= CODE_BAND;
      band_q  <= 2'd1;
      lock_q  <= 1'b0;
      track_q <= 1'b0;
      oe_q    <= 1'b0;
      err_q   <= 1'b0;
      kind_q  <= K_NONE;
      vfail_q <= 1'b0;
      lol_q   <= 1'b0;
      last_q  <= 1'b0;
      run_q   <= 3'd1;
      scode_q <= therm(CODE_BAND);
      gray_q  <= CODE_BAND ^ (CODE_BAND >> 1);
    end else begin
      step_q  <= step_d;
      code_q  <= code_d;
      band_q  <= band_d;
      lock_q  <= lock_d;
      track_q <= track_d;
      oe_q    <= oe_d;
      err_q   <= err_d;
      kind_q  <= kind_d;
      vfail_q <= vfail_d;
      lol_q   <= lol_d;
      last_q  <= last_d;
      run_q   <= run_d;
      // Tracking shifts the thermometer register by one bit; acquisition loads it while the
      // line is idle.
      if (shift_up)        scode_q <= {scode_q[30:0], 1'b0};
      else if (shift_down) scode_q <= {1'b1, scode_q[31:1]};
      else                 scode_q <= therm(code_d);
      gray_q  <= code_d ^ (code_d >> 1);
    end
  end

  assign scode     = scode_q;
  assign band      = band_q;
  assign track     = track_q;
  assign lock      = lock_q;
  assign range_err = err_q;
  // The gate shuts as soon as TCTRL raises restart (OBUF retimes it on dl_out's falling edges).
  assign oe        = oe_q & ~restart;
  // OBUF's retiming flops are cleared at once by reset (and, once the activity monitor exists,
  // by no_clock).
  assign oe_clr    = ~presetn;

  // ---------------------------------------------------------------- pclk domain: registers
  // Addresses (paddr, byte address of 32-bit slots, 16 data bits):
  //   0x0 CTRL   (RW)  bit 0 RETUNE: write 1 to restart acquisition; reads 1 while the request
  //                    pulse is out (8 pclk cycles, long enough for TCTRL's two-flop
  //                    synchroniser at any input rate of 1 GHz or more while pclk <= 4 GHz).
  //   0x4 STATUS (RO)  bit 0 lock, 1 range_err, 3:2 error kind (0 none, 1 too slow, 2 too fast,
  //                    3 verify failed twice), 5:4 band, 10:6 code, 11 track.
  // Status bits cross from clk_sar by two pclk flops each; the code crosses as Gray code, which
  // changes one bit a tracking step, so a read while tracking is always a valid code.
  localparam logic [3:0] A_CTRL = 4'h0, A_STATUS = 4'h4;

  logic [2:0]  rtn_cnt;
  logic        rtn_req;
  logic [10:0] st_s1, st_s2;   // lock, err, kind[1:0], band[1:0], gray[4:0]
  logic        trk_s1, trk_s2;
  logic [4:0]  code_p;
  logic        wr_ctrl;

  assign wr_ctrl = psel & penable & pwrite & (paddr == A_CTRL);

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      rtn_cnt <= 3'd0;
      rtn_req <= 1'b0;
    end else if (wr_ctrl && pwdata[0] && !rtn_req) begin
      rtn_req <= 1'b1;
      rtn_cnt <= 3'd7;
    end else if (rtn_req) begin
      if (rtn_cnt == 3'd0) rtn_req <= 1'b0;
      else rtn_cnt <= rtn_cnt - 3'd1;
    end
  end

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      st_s1  <= '0;
      st_s2  <= '0;
      trk_s1 <= 1'b0;
      trk_s2 <= 1'b0;
    end else begin
      st_s1  <= {lock_q, err_q, kind_q, band_q, gray_q};
      st_s2  <= st_s1;
      trk_s1 <= track_q;
      trk_s2 <= trk_s1;
    end
  end

  // Gray to binary, and the read multiplexer
  logic        lock_p, err_p;
  logic [1:0]  kind_p, band_p;
  logic [4:0]  gray_p;
  assign {lock_p, err_p, kind_p, band_p, gray_p} = st_s2;
  assign code_p = {gray_p[4], gray_p[4] ^ gray_p[3], ^gray_p[4:2], ^gray_p[4:1], ^gray_p[4:0]};

  logic [15:0] status_word;
  assign status_word = {4'd0, trk_s2, code_p, band_p, kind_p, err_p, lock_p};
  assign prdata = (psel && !pwrite) ? (paddr == A_CTRL   ? {15'd0, rtn_req} :
                                       paddr == A_STATUS ? status_word : 16'h0000) : 16'h0000;

  // Restart requests to TCTRL (synchronised there at the input rate, design review R3): the
  // register's pulse, or the logic's own loss of lock.
  assign retune = rtn_req | lol_q;

endmodule
