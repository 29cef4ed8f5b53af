// Band search, lock and loss detection, standby handshake.
module haktap_ctrl (
    input  logic       clk,
    input  logic       rst_n,           // synchronised reset
    input  logic       early_s,         // synchronised flags
    input  logic       late_s,
    input  logic       vc_lo_s,
    input  logic       vc_hi_s,
    input  logic       clamp_lo_s,
    input  logic       clamp_hi_s,
    input  logic       stby_s,
    input  logic       search_en,       // registers
    input  logic       force_band,
    input  logic       relock_on_loss,
    input  logic       hop_en,
    input  logic [2:0] band_force,
    input  logic [7:0] lock_n,
    input  logic [7:0] loss_n,
    input  logic [7:0] settle_n,
    input  logic [7:0] wake_n,
    input  logic       restart,
    input  logic       lost_clr,
    output logic [2:0] band,
    output logic       vcrst,
    output logic       pfd_en,
    output logic       sleep,
    output logic       asleep,
    output logic       locked,
    output logic       lost,
    output logic       cal_fail,
    output logic       drift,
    output logic       searching,
    output logic       vc_flush         // wake: clear the vc_lo/vc_hi synchronisers
);
    localparam logic [2:0] IDLE = 3'd0, VCRST = 3'd1, SETTLE = 3'd2, DECIDE = 3'd3;
    localparam logic [2:0] TRACK = 3'd4, FAIL = 3'd5;
    localparam logic [7:0] VCRST_N = 8'd2;   // vcrst cycles
    localparam logic [7:0] PIPE_N = 8'd3;    // vcmon clock plus synchroniser

    // counters: cycles left, this one included
    logic [2:0] st, st_d;
    logic [2:0] band_d;
    logic [7:0] tcnt, tcnt_d;          // step; in TRACK, the lock/loss run
    logic       run_in, run_in_d;      // the run is in the early/late window
    logic       run_on, run_on_d;      // a run is being counted
    logic [7:0] ccnt, ccnt_d;          // cycles left to LOSS_N with a clamp flag held
    logic       c_on, c_on_d;          // a clamp run is being counted
    logic [7:0] wcnt, wcnt_d;          // wake settling left (R2-4)
    logic       forced, forced_d;      // this search was skipped by force_band
    logic       rpend, rpend_d;        // restart written, not yet taken
    logic       locked_d, lost_d, cal_fail_d, drift_d, sleep_d, asleep_d;

    function automatic logic [7:0] dec8(input logic [7:0] x);
        return (x == 8'd0) ? x : x - 8'd1;
    endfunction

    logic in_win, clamp, wake_mask, last, step_end, clamp_full, run_full, searching_st;

    assign in_win       = !early_s && !late_s;
    assign clamp        = clamp_lo_s || clamp_hi_s;
    assign wake_mask    = (wcnt != 8'd0);
    assign last         = (tcnt[7:1] == 7'd0);
    assign searching_st = (st == VCRST) || (st == SETTLE) || (st == DECIDE);
    assign vc_flush     = !stby_s && sleep;

    always_comb begin
        st_d       = st;
        band_d     = band;
        tcnt_d     = dec8(tcnt);
        run_in_d   = run_in;
        run_on_d   = 1'b0;
        ccnt_d     = ccnt;
        c_on_d     = 1'b0;
        wcnt_d     = dec8(wcnt);
        forced_d   = forced;
        rpend_d    = rpend || restart;
        locked_d   = locked;
        lost_d     = lost && !lost_clr;
        cal_fail_d = cal_fail;
        drift_d    = drift;
        sleep_d    = 1'b0;
        asleep_d   = 1'b0;
        step_end   = 1'b0;

        // clamp flag held (R2-2)
        if (clamp && (st == SETTLE || st == DECIDE || st == TRACK)) begin
            c_on_d = 1'b1;
            ccnt_d = c_on ? dec8(ccnt) : loss_n;
        end
        clamp_full = c_on_d && (ccnt_d <= 8'd1);

        // in/out-of-window run; a clamp flag held ends an in-window run
        if (st == TRACK) begin
            run_on_d = !(in_win && clamp);
            run_in_d = in_win;
            if (!run_on || in_win != run_in) tcnt_d = in_win ? lock_n : loss_n;
        end
        run_full = run_on_d && (tcnt_d <= 8'd1);

        if (stby_s) begin
            // standby entry
            sleep_d  = 1'b1;
            asleep_d = sleep;
        end else if (sleep) begin
            // wake: search step restarts (R2-4)
            wcnt_d = wake_n;
            if (searching_st) begin
                st_d   = VCRST;
                tcnt_d = VCRST_N;
            end
        end else if (!search_en) begin
            st_d     = IDLE;
            locked_d = 1'b0;
            rpend_d  = 1'b0;
        end else if (st == IDLE || rpend) begin
            // (re)start: band 0, or the forced band
            st_d       = VCRST;
            tcnt_d     = VCRST_N;
            band_d     = force_band ? band_force : 3'd0;
            forced_d   = force_band;
            rpend_d    = restart;  // after the CTRL write lands
            locked_d   = 1'b0;
            cal_fail_d = 1'b0;
            drift_d    = 1'b0;
        end else begin
            case (st)
                VCRST: begin
                    if (last) begin
                        st_d   = SETTLE;
                        tcnt_d = settle_n;
                    end
                end
                SETTLE: begin
                    if (clamp_full && !forced) begin
                        step_end = 1'b1;
                    end else if (last) begin
                        st_d   = forced ? TRACK : DECIDE;
                        tcnt_d = PIPE_N;
                    end
                end
                DECIDE: begin
                    if (clamp_full) begin
                        step_end = 1'b1;
                    end else if (last) begin
                        if (band != 3'd7 && vc_lo_s) begin
                            band_d = band + 3'd1;  // short of T/2: heavier band
                            st_d   = VCRST;
                            tcnt_d = VCRST_N;
                        end else if ((band == 3'd0 && late_s) || (band == 3'd7 && early_s)) begin
                            st_d       = FAIL;
                            cal_fail_d = 1'b1;
                        end else begin
                            st_d = TRACK;
                        end
                    end
                end
                TRACK: begin
                    if (locked && ((!run_in_d && run_full) || clamp_full)) begin
                        locked_d = 1'b0;
                        lost_d   = 1'b1;
                        if (relock_on_loss) begin
                            st_d    = VCRST;
                            tcnt_d  = VCRST_N;
                            band_d  = forced ? band_force : 3'd0;
                            drift_d = 1'b0;
                        end
                    end else if (locked && !wake_mask && (vc_lo_s || vc_hi_s)) begin
                        // drift, hop (DR-4)
                        drift_d = 1'b1;
                        if (hop_en && !forced && vc_lo_s && band != 3'd7) begin
                            band_d   = band + 3'd1;
                            st_d     = VCRST;
                            tcnt_d   = VCRST_N;
                            locked_d = 1'b0;
                        end else if (hop_en && !forced && !vc_lo_s && band != 3'd0) begin
                            band_d   = band - 3'd1;
                            st_d     = VCRST;
                            tcnt_d   = VCRST_N;
                            locked_d = 1'b0;
                        end
                    end else if (!locked && run_in_d && run_full) begin
                        locked_d = 1'b1;
                    end
                end
                FAIL: ;  // loop left running in this band
                default: begin
                    st_d   = VCRST;
                    tcnt_d = VCRST_N;
                end
            endcase

            // clamp ends the band (R2-2)
            if (step_end) begin
                if (clamp_hi_s || band == 3'd7) begin
                    st_d       = FAIL;   // gap, or band 7 too fast
                    cal_fail_d = 1'b1;
                end else begin
                    band_d = band + 3'd1;
                    st_d   = VCRST;
                    tcnt_d = VCRST_N;
                end
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st        <= VCRST;
            band      <= 3'd0;
            tcnt      <= VCRST_N;
            run_in    <= 1'b0;
            run_on    <= 1'b0;
            ccnt      <= 8'd0;
            c_on      <= 1'b0;
            wcnt      <= 8'd0;
            forced    <= 1'b0;
            rpend     <= 1'b0;
            locked    <= 1'b0;
            lost      <= 1'b0;
            cal_fail  <= 1'b0;
            drift     <= 1'b0;
            sleep     <= 1'b0;
            asleep    <= 1'b0;
            vcrst     <= 1'b1;
            pfd_en    <= 1'b0;
            searching <= 1'b1;
        end else begin
            st        <= st_d;
            band      <= band_d;
            tcnt      <= tcnt_d;
            run_in    <= run_in_d;
            run_on    <= run_on_d;
            ccnt      <= ccnt_d;
            c_on      <= c_on_d;
            wcnt      <= wcnt_d;
            forced    <= forced_d;
            rpend     <= rpend_d;
            locked    <= locked_d;
            lost      <= lost_d;
            cal_fail  <= cal_fail_d;
            drift     <= drift_d;
            sleep     <= sleep_d;
            asleep    <= asleep_d;
            vcrst     <= (st_d == IDLE) || (st_d == VCRST);
            pfd_en    <= (st_d == SETTLE) || (st_d == DECIDE) || (st_d == TRACK) || (st_d == FAIL);
            searching <= ((st_d == VCRST) || (st_d == SETTLE) || (st_d == DECIDE)) && !forced_d;
        end
    end
endmodule
