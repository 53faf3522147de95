// Self-checking testbench of null_search around a behavioural DAC and comparator

`default_nettype none
`timescale 1ns / 1ps

module null_search_tb;

    localparam time PERIOD = 500us;
    localparam int PERIODS_MAX = 33;
    localparam int CODE_ERR_LIMIT = 2;
    localparam int NOISY_NULLS = 200;
    localparam real NOISE_RMS = 0.87;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       cmp = 1'b0;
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

    // 2 kHz sample clock, phase 1 while high
    always #(PERIOD / 2) clk = !clk;

    // Behavioural channel. The comparator sees threshold - level(code) in codes, so cmp is 1
    // while vout is above vmm and a higher code lowers vout. A DNL fault moves one code (single)
    // or every code from dnl_code up (carry) down by 1 + dnl_excess, which puts it out of order.
    typedef enum {NORMAL, STUCK_LOW, STUCK_HIGH, SLOW_UP, SLOW_DOWN} cmp_mode_t;
    typedef enum {MONOTONIC, SINGLE, CARRY} dnl_shape_t;

    real        threshold = 100.3;
    real        noise_rms = 0.0;
    cmp_mode_t  cmp_mode = NORMAL;
    dnl_shape_t dnl_shape = MONOTONIC;
    int         dnl_code = 128;
    real        dnl_excess = 0.0;
    integer     noise_seed = 20260;
    int         samples = 0;

    function automatic real level(input int c);
        if (dnl_shape == SINGLE && c == dnl_code)
            return c - 1.0 - dnl_excess;
        if (dnl_shape == CARRY && c >= dnl_code)
            return c - 1.0 - dnl_excess;
        return c;
    endfunction

    function automatic logic quiet_cmp(input int c);
        case (cmp_mode)
            STUCK_LOW:  return 1'b0;
            STUCK_HIGH: return 1'b1;
            default:    return (threshold - level(c)) > 0.0;
        endcase
    endfunction

    // The ADC latches cmp in the middle of phase 2 and holds it to the next one. The slow modes
    // follow the threshold for the eight coarse samples and then vote 3 to 2 each time, up or
    // down, which gives the longest search.
    real noise;
    always @(negedge clk) begin
        #(PERIOD / 4);
        noise = 0.0;
        if (noise_rms > 0.0)
            noise = noise_rms * $dist_normal(noise_seed, 0, 100000) / 100000.0;
        case (cmp_mode)
            STUCK_LOW:  cmp = 1'b0;
            STUCK_HIGH: cmp = 1'b1;
            SLOW_UP, SLOW_DOWN:
                if (samples < 8)
                    cmp = (threshold - level(code)) > 0.0;
                else
                    cmp = (((samples - 8) % 5) % 2 == 0) == (cmp_mode == SLOW_UP);
            default:    cmp = (threshold - level(code) + noise) > 0.0;
        endcase
        samples++;
    end

    // distance from the code whose output is nearest vmm, the closer one where two tie
    function automatic int code_error(input int final_code);
        real best, distance;
        int  error, offset;
        best = 1.0e9;
        for (int c = 0; c < 256; c++) begin
            distance = (level(c) > threshold) ? level(c) - threshold : threshold - level(c);
            if (distance < best)
                best = distance;
        end
        error = 256;
        for (int c = 0; c < 256; c++) begin
            distance = (level(c) > threshold) ? level(c) - threshold : threshold - level(c);
            offset = (final_code > c) ? final_code - c : c - final_code;
            if (distance < best + 1.0e-9 && offset < error)
                error = offset;
        end
        return error;
    endfunction

    // The null lies beyond a rail when cmp points outward there.
    function automatic logic null_outside();
        return !quiet_cmp(0) || quiet_cmp(255);
    endfunction

    // results
    int  failures = 0;
    int  code_err_max = 0;
    int  periods_worst = 0;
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
        $display("case %-24s nulls %5d  misses %3d  worst error %2s codes  periods %2s  %s",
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

    // Run one null and judge it. Noisy runs are judged on the code alone, because near a
    // rail a noisy vote may rightly flag range_err.
    task automatic judge_null(input string label, input logic check_range);
        int   final_code, periods, error;
        logic final_range_err;
        null_once(final_code, final_range_err, periods);
        error = code_error(final_code);
        case_nulls++;
        if (error > case_err_max)
            case_err_max = error;
        if (error > code_err_max)
            code_err_max = error;
        if (periods > case_periods_max)
            case_periods_max = periods;
        if (periods > periods_worst)
            periods_worst = periods;
        if (!done)
            miss($sformatf("%s threshold %.2f: no done after %0d periods", label, threshold,
                           periods));
        else if (periods > PERIODS_MAX)
            miss($sformatf("%s threshold %.2f: %0d periods", label, threshold, periods));
        if (error > CODE_ERR_LIMIT)
            miss($sformatf("%s threshold %.2f: code %0d, %0d codes off", label, threshold,
                           final_code, error));
        if (check_range && final_range_err !== null_outside())
            miss($sformatf("%s threshold %.2f: code %0d range_err %b", label, threshold,
                           final_code, final_range_err));
        if (check_range && null_outside() && final_code != (quiet_cmp(255) ? 255 : 0))
            miss($sformatf("%s threshold %.2f: code %0d short of the rail", label, threshold,
                           final_code));
        check_hold(final_code, final_range_err);
    endtask

    task automatic null_at(input real t, input string label);
        threshold = t;
        judge_null(label, 1'b1);
    endtask

    // one null that must end at a given code, with range_err as given
    task automatic null_to_code(input string label, input int expected_code, input logic flag);
        int   final_code, periods;
        logic final_range_err;
        null_once(final_code, final_range_err, periods);
        case_nulls++;
        if (periods > case_periods_max)
            case_periods_max = periods;
        if (periods > periods_worst)
            periods_worst = periods;
        if (!done || final_code != expected_code || final_range_err !== flag)
            miss($sformatf("%s: code %0d done %b range_err %b", label, final_code, done,
                           final_range_err));
        check_hold(final_code, final_range_err);
    endtask

    // sweep and DNL grids
    real fraction [4] = '{-0.45, -0.15, 0.15, 0.45};
    int  dnl_codes [6] = '{2, 64, 127, 128, 192, 253};
    real excesses [4] = '{0.0, 0.25, 0.5, 1.0};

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
        null_at(37.3, "below 128");
        null_at(100.6, "below 128");
        null_at(127.55, "below 128");
        end_case("targets below 128");

        begin_case();
        null_at(128.2, "above 128");
        null_at(171.4, "above 128");
        null_at(230.7, "above 128");
        end_case("targets above 128");

        // Thresholds inside (0, 255) end without range_err. Codes -1 and 256 are past the rails.
        begin_case();
        null_at(0.3, "target 0");
        null_at(254.7, "target 255");
        end_case("targets 0 and 255");

        begin_case();
        threshold = -0.7;
        null_to_code("target -1", 0, 1'b1);
        threshold = 255.8;
        null_to_code("target 256", 255, 1'b1);
        end_case("targets -1 and 256");

        begin_case();
        cmp_mode = STUCK_LOW;
        null_to_code("cmp stuck at 0", 0, 1'b1);
        cmp_mode = STUCK_HIGH;
        null_to_code("cmp stuck at 1", 255, 1'b1);
        cmp_mode = NORMAL;
        end_case("cmp stuck");

        // Every vote takes five samples. The walk stops after four steps, or at a rail with
        // range_err, and never wraps.
        begin_case();
        cmp_mode = SLOW_UP;
        threshold = 100.3;
        null_to_code("slow votes from 100", 104, 1'b0);
        threshold = 253.3;
        null_to_code("slow votes from 253", 255, 1'b1);
        cmp_mode = SLOW_DOWN;
        threshold = 1.3;
        null_to_code("slow votes from 1", 0, 1'b1);
        cmp_mode = NORMAL;
        end_case("longest search");

        begin_case();
        for (int t = 0; t < 256; t++)
            foreach (fraction[i])
                null_at(t + fraction[i], "sweep");
        end_case("sweep");

        // Non-monotonic DAC. Thresholds step by a quarter code across the faulty code, offset
        // so that no threshold sits exactly on a level.
        begin_case();
        foreach (dnl_codes[i])
            foreach (excesses[j]) begin
                dnl_code = dnl_codes[i];
                dnl_excess = excesses[j];
                for (int shape = SINGLE; shape <= CARRY; shape++) begin
                    dnl_shape = dnl_shape_t'(shape);
                    for (int q = -20; q <= 20; q++)
                        null_at(dnl_code + 0.25 * q + 0.07, "dnl");
                end
            end
        dnl_shape = MONOTONIC;
        end_case("non-monotonic DAC");

        // noisy comparator
        begin_case();
        noise_rms = NOISE_RMS;
        for (int n = 0; n < NOISY_NULLS; n++) begin
            threshold = 4.0 + $dist_uniform(noise_seed, 0, 247000) / 1000.0;
            judge_null("noisy", 1'b0);
        end
        noise_rms = 0.0;
        $display("  noisy nulls more than %0d codes off: %0d of %0d", CODE_ERR_LIMIT,
                 case_misses, NOISY_NULLS);
        end_case("noise 0.87 code rms");

        // A start held high starts exactly one search.
        begin_case();
        threshold = 88.4;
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
        threshold = 200.2;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (5) @(posedge clk);
        threshold = 61.9;
        null_once(final_code, final_range_err, periods);
        case_nulls++;
        if (code_error(final_code) > CODE_ERR_LIMIT || final_range_err)
            miss($sformatf("restart: code %0d range_err %b", final_code, final_range_err));
        end_case("restart during search");

        // reset during a search
        begin_case();
        threshold = 150.5;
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
        if (failures > 0)
            $fatal(1, "null_search_tb: %0d failed cases", failures);
        $finish;
    end

endmodule

`default_nettype wire
