// Self-checking testbench of null_search around the real-number model of the channel

`default_nettype none
`timescale 1ns / 1ps

// One channel model with the ADC's sign decision, and a noiseless twin of it held in phase 1
// (clk tied high), so that its amplifier output follows the code at once. The bench sweeps the
// twin over every code to find the target before each null.
module logic_channel #(
    parameter real REACH_OHM = 66.0,
    parameter real VOS = 0.0,
    parameter real NOISE_RMS = 0.0,
    parameter integer NOISE_SEED = 1
) (
    input  wire       clk,
    input  wire       strobe,
    input  wire [7:0] code,
    input  real       tolerance,
    input  real       strain,
    input  wire [7:0] probe_code,
    input  real       probe_tolerance,
    output wire       cmp,
    output real       probe_out
);

    // ideal binary bits: codes 0 and 255 null a gauge REACH_OHM low and high
    localparam real I_UNIT = REACH_OHM * 25.0e-6 / (2.5e3 * 255.0);
    // Both stages invert, as the gain bench prints for the transistors: the amplifier's output
    // falls as v(bp) - v(bn) rises, and the held output rises. The twin's amplifier level is
    // turned to the held output's sign, which is the sign that the ADC decides on.
    localparam real AMP_SIGN = -1.0;
    localparam real SH_SIGN = -1.0;

    real vbridge, a_out, vout, vmm;
    real probe_vbridge, probe_a_out, probe_vout, probe_vmm;

    alpine_gauge_model #(
        .I_BIT0(I_UNIT), .I_BIT1(2.0 * I_UNIT), .I_BIT2(4.0 * I_UNIT), .I_BIT3(8.0 * I_UNIT),
        .I_BIT4(16.0 * I_UNIT), .I_BIT5(32.0 * I_UNIT), .I_BIT6(64.0 * I_UNIT),
        .I_BIT7(128.0 * I_UNIT), .VOS(VOS), .AMP_SIGN(AMP_SIGN), .SH_SIGN(SH_SIGN),
        .NOISE_RMS(NOISE_RMS), .NOISE_SEED(NOISE_SEED)
    ) model (
        .clk(clk),
        .code(code),
        .tolerance(tolerance),
        .strain(strain),
        .vbridge(vbridge),
        .a_out(a_out),
        .vout(vout),
        .vmm(vmm)
    );

    adc_sign adc (
        .strobe(strobe),
        .vout(vout),
        .vmm(vmm),
        .cmp(cmp)
    );

    alpine_gauge_model #(
        .I_BIT0(I_UNIT), .I_BIT1(2.0 * I_UNIT), .I_BIT2(4.0 * I_UNIT), .I_BIT3(8.0 * I_UNIT),
        .I_BIT4(16.0 * I_UNIT), .I_BIT5(32.0 * I_UNIT), .I_BIT6(64.0 * I_UNIT),
        .I_BIT7(128.0 * I_UNIT), .VOS(VOS), .AMP_SIGN(AMP_SIGN), .SH_SIGN(SH_SIGN)
    ) twin (
        .clk(1'b1),
        .code(probe_code),
        .tolerance(probe_tolerance),
        .strain(strain),
        .vbridge(probe_vbridge),
        .a_out(probe_a_out),
        .vout(probe_vout),
        .vmm(probe_vmm)
    );

    always @* probe_out = SH_SIGN * (probe_a_out - probe_vmm);

endmodule

module logic_tb #(
    parameter int NOISY_NULLS = 1000
);

    localparam time PERIOD = 500us;
    localparam time STROBE_DELAY = 200us;
    localparam time STROBE_WIDTH = 10us;
    localparam int PERIODS_MAX = 28;
    localparam int CODE_ERR_LIMIT = 2;

    // bridge, as in the model
    localparam real R_GAUGE = 5.0e3;
    localparam real GAUGE_FACTOR = 2.1;
    localparam real I_ARM = 25.0e-6;

    // The least reach that the nulling range allows, and the dac bench's reach at ss_cold, the
    // slowest corner.
    localparam real REACH_MIN = 66.0;
    localparam real REACH_SLOW = 83.9;
    localparam real NOISE_RMS = 20.0e-6;
    localparam real VOS_CASE = 300.0e-6;

    logic       clk = 1'b0;
    logic       strobe = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       cmp;
    logic [7:0] code;
    logic       busy, done, range_err;

    null_search dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .cmp(cmp),
        .code(code),
        .busy(busy),
        .done(done),
        .range_err(range_err)
    );

    // 2 kHz sample clock, phase 1 while high; the ADC strobe 200 us into phase 2
    always #(PERIOD / 2) clk = !clk;

    always @(negedge clk) begin
        #(STROBE_DELAY);
        strobe = 1'b1;
        #(STROBE_WIDTH);
        strobe = 1'b0;
    end

    // gauge and DAC faults
    typedef enum {MONOTONIC, SINGLE, CARRY} dnl_shape_t;

    real        strain = 0.0;
    real        tolerance, probe_tolerance;
    logic [7:0] probe_code = 8'd0;
    dnl_shape_t dnl_shape = MONOTONIC;
    int         dnl_code = 128;
    real        dnl_excess = 0.0;

    // A DNL fault moves one code (single) or every code from dnl_code up (carry) down by
    // 1 + dnl_excess codes, which puts it out of order. The model's DAC has binary bits and can
    // make neither shape at every code, so the bench adds the code's error at the bridge
    // through the gauge tolerance, in the same volts as the DAC would.
    function automatic real level(input int c);
        if (dnl_shape == SINGLE && c == dnl_code)
            return c - 1.0 - dnl_excess;
        if (dnl_shape == CARRY && c >= dnl_code)
            return c - 1.0 - dnl_excess;
        return c;
    endfunction

    function automatic real dnl_tolerance(input int c);
        real code_volts;
        code_volts = 2.0 * REACH_MIN * I_ARM / 255.0;
        return (c - level(c)) * code_volts / (I_ARM * R_GAUGE * (1.0 + GAUGE_FACTOR * strain));
    endfunction

    always @(code, strain, dnl_shape, dnl_code, dnl_excess)
        tolerance = dnl_tolerance(code);

    always @(probe_code, strain, dnl_shape, dnl_code, dnl_excess)
        probe_tolerance = dnl_tolerance(probe_code);

    // channels: the least reach, with and without noise, and the slowest reach with offset
    typedef enum {QUIET, NOISY, OFFSET_UP, OFFSET_DOWN} channel_t;

    channel_t channel = QUIET;
    logic     cmp_quiet, cmp_noisy, cmp_offset_up, cmp_offset_down;
    real      probe_quiet, probe_noisy, probe_offset_up, probe_offset_down;

    logic_channel #(.REACH_OHM(REACH_MIN)) quiet (
        .clk(clk), .strobe(strobe), .code(code), .tolerance(tolerance), .strain(strain),
        .probe_code(probe_code), .probe_tolerance(probe_tolerance),
        .cmp(cmp_quiet), .probe_out(probe_quiet)
    );

    logic_channel #(.REACH_OHM(REACH_MIN), .NOISE_RMS(NOISE_RMS), .NOISE_SEED(20260)) noisy (
        .clk(clk), .strobe(strobe), .code(code), .tolerance(tolerance), .strain(strain),
        .probe_code(probe_code), .probe_tolerance(probe_tolerance),
        .cmp(cmp_noisy), .probe_out(probe_noisy)
    );

    logic_channel #(.REACH_OHM(REACH_SLOW), .VOS(VOS_CASE)) offset_up (
        .clk(clk), .strobe(strobe), .code(code), .tolerance(tolerance), .strain(strain),
        .probe_code(probe_code), .probe_tolerance(probe_tolerance),
        .cmp(cmp_offset_up), .probe_out(probe_offset_up)
    );

    logic_channel #(.REACH_OHM(REACH_SLOW), .VOS(-VOS_CASE)) offset_down (
        .clk(clk), .strobe(strobe), .code(code), .tolerance(tolerance), .strain(strain),
        .probe_code(probe_code), .probe_tolerance(probe_tolerance),
        .cmp(cmp_offset_down), .probe_out(probe_offset_down)
    );

    logic adc_cmp;
    real  probe_out;

    always @* begin
        case (channel)
            NOISY:       begin adc_cmp = cmp_noisy;       probe_out = probe_noisy;       end
            OFFSET_UP:   begin adc_cmp = cmp_offset_up;   probe_out = probe_offset_up;   end
            OFFSET_DOWN: begin adc_cmp = cmp_offset_down; probe_out = probe_offset_down; end
            default:     begin adc_cmp = cmp_quiet;       probe_out = probe_quiet;       end
        endcase
    end

    function automatic real reach();
        return (channel == OFFSET_UP || channel == OFFSET_DOWN) ? REACH_SLOW : REACH_MIN;
    endfunction

    // Comparator overrides. The scripted modes pass the ADC's decisions for the eight coarse
    // samples and then give three decisions up and two down in every five (or the reverse).
    typedef enum {NORMAL, STUCK_LOW, STUCK_HIGH, SLOW_UP, SLOW_DOWN} cmp_mode_t;

    cmp_mode_t cmp_mode = NORMAL;
    int        samples = 0;
    logic      scripted = 1'b0;
    logic      scripted_cmp = 1'b0;

    always @(posedge strobe) begin
        scripted <= samples >= 8;
        scripted_cmp <= (((samples - 8) % 5) % 2 == 0) == (cmp_mode == SLOW_UP);
        samples++;
    end

    always @* begin
        case (cmp_mode)
            STUCK_LOW:          cmp = 1'b0;
            STUCK_HIGH:         cmp = 1'b1;
            SLOW_UP, SLOW_DOWN: cmp = scripted ? scripted_cmp : adc_cmp;
            default:            cmp = adc_cmp;
        endcase
    end

    // gauge placement, by gauge error or by where the null falls on the code scale
    task automatic place_ohm(input real ohm);
        strain = ohm / (R_GAUGE * GAUGE_FACTOR);
    endtask

    task automatic place_code(input real position);
        place_ohm((position - 127.5) * reach() / 127.5);
    endtask

    // The noiseless output of the selected channel at every code, from its twin
    real levels [256];

    task automatic survey();
        for (int c = 0; c < 256; c++) begin
            probe_code = c;
            #1ns;
            levels[c] = probe_out;
        end
    endtask

    // distance from the code whose output is nearest zero, the closer one where two tie
    function automatic int code_error(input int final_code);
        real best, distance, tie;
        int  error, offset;
        best = 1.0e9;
        for (int c = 0; c < 256; c++) begin
            distance = (levels[c] < 0.0) ? -levels[c] : levels[c];
            if (distance < best)
                best = distance;
        end
        tie = 1.0e-6 * ((levels[0] > levels[255]) ? levels[0] - levels[255] : levels[255] - levels[0]) / 255.0;
        error = 256;
        for (int c = 0; c < 256; c++) begin
            distance = (levels[c] < 0.0) ? -levels[c] : levels[c];
            offset = (final_code > c) ? final_code - c : c - final_code;
            if (distance <= best + tie && offset < error)
                error = offset;
        end
        return error;
    endfunction

    // The null lies beyond a rail when cmp points outward there.
    function automatic logic null_outside();
        return !(levels[0] > 0.0) || (levels[255] > 0.0);
    endfunction

    function automatic int rail();
        return (levels[255] > 0.0) ? 255 : 0;
    endfunction

    // results
    int  failures = 0;
    int  code_err_max = 0;
    int  periods_worst = 0;
    int  last_error = 0;
    int  case_nulls, case_misses, case_err_max, case_periods_max;
    bit  case_failed;

    task automatic begin_case();
        case_nulls = 0;
        case_misses = 0;
        case_err_max = -1;
        case_periods_max = -1;
        case_failed = 1'b0;
    endtask

    task automatic end_case(input string name);
        string error_text, periods_text;
        error_text = "-";
        periods_text = "-";
        if (case_err_max >= 0)
            error_text.itoa(case_err_max);
        if (case_periods_max >= 0)
            periods_text.itoa(case_periods_max);
        if (case_failed)
            failures++;
        $display("case %-34s nulls %5d  misses %4d  worst error %2s codes  periods %2s  %s",
                 name, case_nulls, case_misses, error_text, periods_text,
                 case_failed ? "FAIL" : "pass");
    endtask

    task automatic miss(input string what);
        case_misses++;
        case_failed = 1'b1;
        if (case_misses <= 5)
            $display("  miss: %s", what);
    endtask

    // One search from a start pulse. The pulse covers exactly one rising edge, and the search
    // begins there. Periods are counted from that edge to the one that raises done.
    task automatic null_once(output int final_code, output logic final_range_err,
                             output int periods);
        @(negedge clk);
        start = 1'b1;
        @(posedge clk);
        #1us;
        start = 1'b0;
        samples = 0;
        if (!busy || done || range_err || code != 8'd128)
            miss($sformatf("start edge: busy %b done %b range_err %b code %0d",
                           busy, done, range_err, code));
        periods = 0;
        while (!done && periods < 4 * PERIODS_MAX) begin
            @(posedge clk);
            #1us;
            periods++;
            if (done === busy)
                miss($sformatf("busy %b with done %b", busy, done));
        end
        final_code = code;
        final_range_err = range_err;
        if (periods > case_periods_max)
            case_periods_max = periods;
        if (periods > periods_worst)
            periods_worst = periods;
    endtask

    // done, range_err and the code hold after the search
    task automatic check_hold(input int final_code, input logic final_range_err);
        repeat (3) begin
            @(posedge clk);
            #1us;
            if (!done || busy || range_err !== final_range_err || code != final_code)
                miss($sformatf("hold after done: code %0d done %b busy %b range_err %b",
                               code, done, busy, range_err));
        end
    endtask

    // Run one null from the present gauge and judge it against the twin's survey. Noisy runs
    // are judged on the code alone, because near a rail a noisy vote may rightly flag range_err.
    task automatic judge_null(input string label, input logic check_range);
        int   final_code, periods, error;
        logic final_range_err;
        real  ohm;
        ohm = strain * R_GAUGE * GAUGE_FACTOR;
        survey();
        null_once(final_code, final_range_err, periods);
        error = code_error(final_code);
        last_error = error;
        case_nulls++;
        if (error > case_err_max)
            case_err_max = error;
        if (error > code_err_max)
            code_err_max = error;
        if (!done)
            miss($sformatf("%s at %.3f Ohm: no done after %0d periods", label, ohm, periods));
        else if (periods > PERIODS_MAX)
            miss($sformatf("%s at %.3f Ohm: %0d periods", label, ohm, periods));
        if (error > CODE_ERR_LIMIT)
            miss($sformatf("%s at %.3f Ohm: code %0d, %0d codes off", label, ohm, final_code,
                           error));
        if (check_range && final_range_err !== null_outside())
            miss($sformatf("%s at %.3f Ohm: code %0d range_err %b", label, ohm, final_code,
                           final_range_err));
        if (check_range && null_outside() && final_code != rail())
            miss($sformatf("%s at %.3f Ohm: code %0d short of the rail", label, ohm,
                           final_code));
        check_hold(final_code, final_range_err);
    endtask

    task automatic null_at_ohm(input real ohm, input string label);
        place_ohm(ohm);
        judge_null(label, 1'b1);
    endtask

    task automatic null_at_code(input real position, input string label);
        place_code(position);
        judge_null(label, 1'b1);
    endtask

    // one null that must end at a given code, with range_err as given
    task automatic null_to_code(input string label, input int expected_code, input logic flag);
        int   final_code, periods;
        logic final_range_err;
        null_once(final_code, final_range_err, periods);
        case_nulls++;
        if (!done || final_code != expected_code || final_range_err !== flag)
            miss($sformatf("%s: code %0d done %b range_err %b", label, final_code, done,
                           final_range_err));
        check_hold(final_code, final_range_err);
    endtask

    // pre-strain, sweep and DNL grids
    real low_ohm [7] = '{-65.9, -65.3, -61.8, -47.3, -30.6, -7.9, -0.4};
    real high_ohm [8] = '{0.4, 18.2, 46.9, 47.3, 62.6, 65.4, 65.7, 65.9};
    real fraction [4] = '{-0.45, -0.15, 0.15, 0.45};
    int  dnl_codes [6] = '{2, 64, 127, 128, 192, 253};
    real excesses [4] = '{0.0, 0.25, 0.5, 1.0};

    integer target_seed = 4711;
    int     noisy_errors [5] = '{0, 0, 0, 0, 0};

    // watchdog
    initial begin
        #1000s;
        $fatal(1, "logic_tb: still running after 1000 s of simulated time");
    end

    initial begin
        int   k;
        int   final_code, periods;
        logic final_range_err;

        // reset
        repeat (2) @(posedge clk);
        #1us;
        rst_n = 1'b1;
        repeat (2) @(posedge clk);

        begin_case();
        foreach (low_ohm[i])
            null_at_ohm(low_ohm[i], "gauge low");
        end_case("gauges low, targets below 128");

        begin_case();
        foreach (high_ohm[i])
            null_at_ohm(high_ohm[i], "gauge high");
        end_case("gauges high, targets above 128");

        begin_case();
        null_at_code(0.3, "target 0");
        null_at_code(0.45, "target 0");
        null_at_code(254.55, "target 255");
        null_at_code(254.7, "target 255");
        end_case("targets 0 and 255");

        // A null at -1 or 256 lies past a rail, which the search must reach and flag.
        begin_case();
        null_at_code(-1.3, "target -1");
        null_at_code(-0.7, "target -1");
        null_at_code(255.7, "target 256");
        null_at_code(256.3, "target 256");
        end_case("targets -1 and 256");

        begin_case();
        for (int t = 0; t < 256; t++)
            foreach (fraction[i])
                null_at_code(t + fraction[i], "sweep");
        end_case("sweep over every code");

        // The search must also cancel the channel's own offset. 66 Ohm and 300 uV of the same
        // sign take 78 Ohm of reach, against 83.9 Ohm at the slowest corner.
        begin_case();
        channel = OFFSET_UP;
        null_at_ohm(66.0, "66 Ohm, +300 uV");
        channel = OFFSET_DOWN;
        null_at_ohm(-66.0, "-66 Ohm, -300 uV");
        channel = QUIET;
        end_case("N2 gauge and offset, slow reach");

        begin_case();
        place_code(100.3);
        cmp_mode = STUCK_LOW;
        null_to_code("cmp stuck at 0", 0, 1'b1);
        cmp_mode = STUCK_HIGH;
        null_to_code("cmp stuck at 1", 255, 1'b1);
        cmp_mode = NORMAL;
        end_case("cmp stuck");

        // The walk follows scripted decisions one code a sample and never wraps. It drifts one
        // code in five samples, so the window's average lies about two codes past where the
        // coarse search ended, and a rail counts for range_err only where the walk pushes on it
        // in more than half of the window.
        begin_case();
        cmp_mode = SLOW_UP;
        place_code(100.3);
        null_to_code("scripted drift up from 100", 102, 1'b0);
        place_code(253.3);
        null_to_code("scripted drift up from 253", 254, 1'b0);
        cmp_mode = SLOW_DOWN;
        place_code(1.3);
        null_to_code("scripted drift down from 1", 0, 1'b0);
        cmp_mode = NORMAL;
        end_case("scripted decisions");

        // Non-monotonic DAC. Nulls step by a quarter code across the faulty code, offset so
        // that none sits exactly on a level.
        begin_case();
        foreach (dnl_codes[i])
            foreach (excesses[j]) begin
                dnl_code = dnl_codes[i];
                dnl_excess = excesses[j];
                for (int shape = SINGLE; shape <= CARRY; shape++) begin
                    dnl_shape = dnl_shape_t'(shape);
                    for (int q = -20; q <= 20; q++)
                        null_at_code(dnl_code + 0.25 * q + 0.07, "dnl");
                end
            end
        dnl_shape = MONOTONIC;
        end_case("non-monotonic DAC");

        // noise on every held sample
        begin_case();
        channel = NOISY;
        for (int n = 0; n < NOISY_NULLS; n++) begin
            place_code(4.0 + $dist_uniform(target_seed, 0, 247000) / 1000.0);
            judge_null("noisy", 1'b0);
            noisy_errors[(last_error < 4) ? last_error : 4]++;
        end
        channel = QUIET;
        $display("  noisy nulls more than %0d codes off: %0d of %0d", CODE_ERR_LIMIT,
                 case_misses, NOISY_NULLS);
        $display("  noisy nulls 0, 1, 2, 3 and 4 or more codes off: %0d, %0d, %0d, %0d, %0d",
                 noisy_errors[0], noisy_errors[1], noisy_errors[2], noisy_errors[3],
                 noisy_errors[4]);
        end_case("noise 20 uV rms");

        // A start held high starts exactly one search.
        begin_case();
        place_code(88.4);
        survey();
        @(negedge clk);
        start = 1'b1;
        @(posedge clk);
        #1us;
        if (!busy)
            miss("level start: no search");
        k = 0;
        while (!done && k < 4 * PERIODS_MAX) begin
            @(posedge clk);
            #1us;
            k++;
        end
        repeat (10) begin
            @(posedge clk);
            #1us;
            if (busy || !done)
                miss("level start: search restarted while start stayed high");
        end
        if (code_error(code) > CODE_ERR_LIMIT)
            miss($sformatf("level start: code %0d", code));
        case_nulls++;
        start = 1'b0;
        @(posedge clk);
        end_case("start held high");

        // A new start pulse during a search restarts it.
        begin_case();
        place_code(200.2);
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (5) @(posedge clk);
        place_code(61.9);
        survey();
        null_once(final_code, final_range_err, periods);
        case_nulls++;
        if (code_error(final_code) > CODE_ERR_LIMIT || final_range_err)
            miss($sformatf("restart: code %0d range_err %b", final_code, final_range_err));
        end_case("restart during search");

        // reset during a search
        begin_case();
        place_code(150.5);
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (4) @(posedge clk);
        #10us;
        rst_n = 1'b0;
        #1us;
        if (busy || done || range_err || code != 8'd128)
            miss($sformatf("reset: busy %b done %b range_err %b code %0d", busy, done,
                           range_err, code));
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1us;
        if (busy || done)
            miss("search resumed after reset");
        case_nulls++;
        end_case("reset during search");

        $display("periods_max = %0d", periods_worst);
        $display("code_err_max = %0d", code_err_max);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

`default_nettype wire
