`timescale 1ps / 1ps

// The controller as ngspice's d_cosim sees it: one input vector, one output vector, an event log
module azorel_ctrl_cosim (
    input  logic [22:0] d_in,
    output logic [26:0] d_out
);

    // d_cosim maps the first node of each vector to its most significant bit
    wire       rst_n     = d_in[22];
    wire       clk100    = d_in[21];
    wire       we        = d_in[20];
    wire [3:0] addr      = d_in[19:16];
    wire [7:0] wdata     = d_in[15:8];
    wire       up_seen   = d_in[7];
    wire       dn_seen   = d_in[6];
    wire       slow_seen = d_in[5];
    wire       fast_seen = d_in[4];
    wire       vc_low    = d_in[3];
    wire       vc_high   = d_in[2];
    wire       win_out   = d_in[1];
    wire       trim_cmp  = d_in[0];

    logic [7:0] rdata;
    logic       en, ss_en, fll_en, dz_lock, clamp, clr, half, lock, lol, cal_fail;
    logic [3:0] band;
    logic [4:0] wcode;

    azorel_ctrl ctrl (.*);

    // With PRESET_OUTPUTS the band and trim code that the model sees are the preset's from time zero, not
    // the reset values that the controller drives until its preset state is forced, so that a case can
    // start in lock in any band. The event log keeps the controller's own codes.
    logic [3:0] band_out;
    logic [4:0] wcode_out;
`ifdef PRESET_OUTPUTS
    logic preset_held = 1'b1;
    assign band_out  = preset_held ? `PRESET_BAND : band;
    assign wcode_out = preset_held ? `PRESET_TRIM : wcode;
`else
    assign band_out  = band;
    assign wcode_out = wcode;
`endif

    assign d_out = {rdata, en, band_out, wcode_out, ss_en, fll_en, dz_lock, clamp, clr, half, lock, lol, cal_fail};

    // start from a preset state, for cases that need no cold start
`ifdef PRESET_STATE
`ifndef PRESET_TIMER
`define PRESET_TIMER 0
`endif
    initial begin
        wait (ctrl.reset_n === 1'b1);
        @(negedge clk100);
        force ctrl.state = `PRESET_STATE;
        force ctrl.timer = 9'(`PRESET_TIMER);
`ifdef PRESET_BAND
        force ctrl.band_code = `PRESET_BAND;
`endif
`ifdef PRESET_TRIM
        force ctrl.trim_code = `PRESET_TRIM;
        force ctrl.trimmed = 1'b1;
`endif
`ifdef PRESET_LOCK
        force ctrl.lock_flag = 1'b1;
        force ctrl.lock_count = 9'd256;
`endif
`ifdef PRESET_LOSSES
        force ctrl.losses = `PRESET_LOSSES;
        force ctrl.loss_timer = 14'd0;
        force ctrl.loss_timer_run = 1'b1;
`endif
        @(negedge clk100);
        release ctrl.state;
        release ctrl.timer;
`ifdef PRESET_BAND
        release ctrl.band_code;
`endif
`ifdef PRESET_TRIM
        release ctrl.trim_code;
        release ctrl.trimmed;
`endif
`ifdef PRESET_LOCK
        release ctrl.lock_flag;
        release ctrl.lock_count;
`endif
`ifdef PRESET_LOSSES
        release ctrl.losses;
        release ctrl.loss_timer;
        release ctrl.loss_timer_run;
`endif
`ifdef PRESET_OUTPUTS
        preset_held = 1'b0;
`endif
    end
`endif

    // event log in the run folder, times in ps
    integer log_file;
    initial log_file = $fopen("ctrl_events.log", "w");

    always @(ctrl.state)
        $fdisplay(log_file, "%0t state %0d", $time, ctrl.state);
    always @(band)
        $fdisplay(log_file, "%0t band %0d", $time, band);
    always @(wcode)
        $fdisplay(log_file, "%0t wcode %0d", $time, wcode);
    always @(lock)
        $fdisplay(log_file, "%0t lock %0d", $time, lock);
    always @(lol)
        $fdisplay(log_file, "%0t lol %0d", $time, lol);
    always @(cal_fail)
        $fdisplay(log_file, "%0t cal_fail %0d", $time, cal_fail);
    always @(ss_en)
        $fdisplay(log_file, "%0t ss_en %0d", $time, ss_en);
    always @(dz_lock)
        $fdisplay(log_file, "%0t dz_lock %0d", $time, dz_lock);
    always @(en)
        $fdisplay(log_file, "%0t en %0d", $time, en);
    always @(clamp)
        $fdisplay(log_file, "%0t clamp %0d", $time, clamp);
    always @(half)
        $fdisplay(log_file, "%0t half %0d", $time, half);
    always @(posedge up_seen)
        $fdisplay(log_file, "%0t up_seen 1", $time);
    always @(posedge dn_seen)
        $fdisplay(log_file, "%0t dn_seen 1", $time);
    always @(posedge slow_seen)
        $fdisplay(log_file, "%0t slow_seen 1", $time);
    always @(posedge fast_seen)
        $fdisplay(log_file, "%0t fast_seen 1", $time);
    always @(vc_low)
        $fdisplay(log_file, "%0t vc_low %0d", $time, vc_low);
    always @(vc_high)
        $fdisplay(log_file, "%0t vc_high %0d", $time, vc_high);
    always @(win_out)
        $fdisplay(log_file, "%0t win_out %0d", $time, win_out);
    always @(trim_cmp)
        $fdisplay(log_file, "%0t trim_cmp %0d", $time, trim_cmp);
    always @(rst_n)
        $fdisplay(log_file, "%0t rst_n %0d", $time, rst_n);
    always @(posedge clk100)
        if (we) $fdisplay(log_file, "%0t write %0d %0d", $time, addr, wdata);
    always @(rdata)
        $fdisplay(log_file, "%0t rdata %0d", $time, rdata);
    always @(posedge clk100) begin
        if (!we && addr != 4'd0) $fdisplay(log_file, "%0t read %0d", $time, addr);
        $fflush(log_file);
    end

endmodule
