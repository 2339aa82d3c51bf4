// logic_tb: self-checking bench of partrim_logic, RTL or routed netlist, around a behavioural VREF(code).
// Prints "failures = N", "checks = N" and a FAIL line for each failed check; +list also names each case.
`timescale 1ns / 1ps
`default_nettype none

module logic_tb;
    parameter real TAU    = 0.26e-3;    // s, ss 0 C
    parameter real V0     = 0.600;      // V, code 0
    parameter real LSB    = 3.0e-3;     // V a code
    parameter real H      = LSB / 2.0;  // TSRCH offset
    parameter real BUDGET = 0.3e-3;     // V, decision settling
    parameter real TCLK   = 50000.0;    // ns, 20 kHz
    parameter real VTGT   = 0.648;      // V
    localparam real HALF = TCLK / 2.0;
    // 2 sync flops + waits W4..W0
    localparam int SEQ   = 2 + 62 + 26 + 22 + 18 + 15;
    localparam int SYNC  = 2;
    localparam int LIMIT = 1000;        // clocks without DONE

    logic       test, clk, cmp;
    logic [4:0] pins;
    wire  [4:0] trim, code;
    wire        tsrch, done;
    wire [31:1] t;

    partrim_logic dut (.TEST(test), .CLK(clk), .CMP(cmp), .TRIM_PIN(pins), .T(t), .TSRCH(tsrch),
                       .CODE(code), .DONE(done));

    `include "logic_code_of.svh"

    assign trim = code_of(t);

    // ------------------------------------------------------------ VREF and comparator
    real  vs, vt, ts;   // start (V), target (V), start time (s)
    real  thr;          // VTGT + offset
    event vchg;

    function automatic real settled(input int c, input bit srch);
        return V0 + c * LSB - (srch ? H : 0.0);
    endfunction

    function automatic real vref();
        return vt + (vs - vt) * $exp(-($realtime * 1.0e-9 - ts) / TAU);
    endfunction

    always @(trim or tsrch)
        if ((^{trim, tsrch}) !== 1'bx) begin
            vs = vref();
            ts = $realtime * 1.0e-9;
            vt = settled(trim, tsrch);
            ->vchg;
        end

    // CMP = 1 when VREF is above VTGT + offset; the crossing time solved
    always begin : comparator
        real v, d;
        v = vref();
        cmp = (v > thr);
        if ((v > thr && vt < thr) || (v <= thr && vt > thr)) begin
            d = TAU * $ln((v - vt) / (thr - vt)) * 1.0e9 + 0.001;
            fork : wait_cross
                begin #(d); disable wait_cross; end
                begin @(vchg); disable wait_cross; end
            join
        end else
            @(vchg);
    end

    // code from the settled VREF: bit kept while VREF - h is not above the threshold
    function automatic int expected(input real th);
        expected = 0;
        for (int c = 1; c <= 31; c++)
            if (settled(c, 1) <= th) expected = c;
    endfunction

    function automatic logic [31:1] therm(input logic [4:0] c);
        for (int k = 1; k <= 31; k++) therm[k] = (c >= k);
    endfunction

    // ------------------------------------------------------------ monitors
    int  nhi, done_edge, tsrch_edge, n_dec, dec_bad, dec_seen;
    real t_first, t_done, err_max;
    logic [4:0] trim_first, pins_first, trim_release;

    always @(posedge test) begin
        nhi = 0; done_edge = -1; tsrch_edge = -1; n_dec = 0; err_max = 0.0;
    end
    always @(posedge clk)
        if (test === 1'b1) begin
            nhi++;
            if (nhi == 1) begin
                t_first = $realtime;
                #0.1 trim_first = trim; pins_first = pins;
            end
        end
    always @(posedge done) begin done_edge = nhi; t_done = $realtime; end
    always @(posedge tsrch) begin
        tsrch_edge = nhi;
        #0.1 trim_release = trim;
    end

    // decision edges: TRIM moves or DONE rises while searching
    always @(posedge clk) begin : decisions
        real e;
        logic [4:0] tr0;
        logic d0, s0;
        e = vref() - vt; tr0 = trim; d0 = done; s0 = tsrch;
        #0.1;
        if (s0 === 1'b1 && tsrch === 1'b1 && d0 === 1'b0 && (trim !== tr0 || done === 1'b1)) begin
            n_dec++;
            if ((e < 0.0 ? -e : e) > err_max) err_max = (e < 0.0 ? -e : e);
        end
    end

    // decoder against TRIM at every change
    always @(trim) begin
        #0.1;
        dec_seen++;
        if (t !== therm(trim)) dec_bad++;
    end

    // every TEST fall: reset state at once
    always @(negedge test) begin
        #0.1;
        check(trim === pins, $sformatf("TRIM %b after TEST fell, TRIM_PIN %b", trim, pins));
        check(tsrch === 1'b0 && done === 1'b0 && code === 5'd0,
              $sformatf("after TEST fell: TSRCH %b DONE %b CODE %b", tsrch, done, code));
    end

    // ------------------------------------------------------------ checks and cases
    int    failures = 0, checks = 0, ncases = 0, fail0;
    string cname = "start", info;
    bit    listing;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s", cname, what);
        end
    endtask

    task automatic open(input string name);
        cname = name; fail0 = failures; ncases++; info = "";
    endtask

    function automatic string side(input real dt);
        if (dt < 0.0) return "before";
        return "after";
    endfunction

    function automatic string level(input bit hi);
        if (hi) return "high";
        return "low";
    endfunction

    task automatic close();
        if (listing) $display("case %s: %s%s", cname, failures == fail0 ? "pass" : "FAIL", info);
    endtask

    // ------------------------------------------------------------ clock and TEST
    task automatic cycle();
        #(HALF) clk = 1'b1;
        #(HALF) clk = 1'b0;
    endtask

    task automatic cycles(input int n);
        repeat (n) cycle();
    endtask

    // one period, TEST set to val at dt ns from its rising edge
    task automatic cycle_test(input real dt, input logic val);
        if (dt < 0.0) begin
            #(HALF + dt) test = val;
            #(-dt) clk = 1'b1;
            #(HALF) clk = 1'b0;
        end else begin
            #(HALF) clk = 1'b1;
            #(dt) test = val;
            #(HALF - dt) clk = 1'b0;
        end
    endtask

    // tester step 1 (TEST low 2 ms), then TEST high 12.5 us before an edge
    task automatic enter(input logic [4:0] p, input real vtg, input real off);
        pins = p;
        thr = vtg + off;
        ->vchg;
        cycles(40);
        cycle_test(-HALF / 2.0, 1'b1);
    endtask

    task automatic run_to_done();
        int n;
        n = 0;
        while (done !== 1'b1 && n < LIMIT) begin
            cycle();
            n++;
        end
    endtask

    task automatic check_found(input int exp, input bit timed);
        info = $sformatf(" (CODE %0d, expected %0d, DONE at clock %0d, settling %.3f mV)",
                         code, exp, done_edge, err_max * 1e3);
        check(done === 1'b1, $sformatf("no DONE within %0d clocks", LIMIT));
        check(code === 5'(exp), $sformatf("CODE %0d, expected %0d (threshold %.4f mV above code 0)",
                                          code, exp, (thr - V0) * 1e3));
        check(trim === code, $sformatf("TRIM %0d against CODE %0d", trim, code));
        check(tsrch === 1'b1, $sformatf("TSRCH %b at DONE", tsrch));
        check(t === therm(code), $sformatf("T %b for CODE %0d", t, code));
        check(done_edge == SEQ, $sformatf("DONE at clock %0d after TEST rose, expected %0d",
                                          done_edge, SEQ));
        check(tsrch_edge == SYNC, $sformatf("TSRCH at clock %0d, expected %0d", tsrch_edge, SYNC));
        check(trim_first === pins_first, $sformatf("TRIM %b after clock 1, TRIM_PIN %b", trim_first, pins_first));
        check(trim_release === 5'd16, $sformatf("TRIM %b when TSRCH rose, expected 16", trim_release));
        check(n_dec == 5, $sformatf("%0d decisions, expected 5", n_dec));
        check(err_max <= BUDGET, $sformatf("VREF %.3f mV off its settled value at a decision, budget %.1f mV",
                                           err_max * 1e3, BUDGET * 1e3));
        if (timed)
            check(t_done - t_first > (SEQ - 1) * TCLK - 1.0 && t_done - t_first < (SEQ - 1) * TCLK + 1.0,
                  $sformatf("DONE %.3f us after the first edge, expected %.3f us",
                            (t_done - t_first) * 1e-3, (SEQ - 1) * TCLK * 1e-3));
    endtask

    // a whole search: enter, run, check, hold 4 clocks, TEST low
    task automatic search(input string name, input logic [4:0] p, input real vtg, input real off);
        int exp;
        open(name);
        exp = expected(vtg + off);
        enter(p, vtg, off);
        run_to_done();
        check_found(exp, 1'b1);
        cycles(4);
        check(done === 1'b1 && code === 5'(exp) && trim === 5'(exp), "CODE, DONE or TRIM moved in 4 clocks");
        cycle_test(HALF / 2.0, 1'b0);
        close();
    endtask

    // ------------------------------------------------------------ the cases
    real dts [4]     = '{-5.0, -1.0, 1.0, 5.0};   // ns from a CLK edge
    int  fall_at [3] = '{2, 64, SEQ};              // release, b4, DONE
    int  drop_at [6] = '{1, 30, 75, 100, 120, 140};
    int  stop_at [3] = '{40, 100, 144};
    real vc;
    int  exp, moved, toggles;
    logic [4:0] first, hold_trim, hold_code;
    logic hold_done, last_cmp;
    logic [31:1] tprev;

    initial begin
        listing = $test$plusargs("list");
        test = 1'b0; clk = 1'b0; pins = 5'd0; thr = VTGT;
        vs = settled(0, 0); vt = vs; ts = 0.0;
        dec_seen = 0; dec_bad = 0;
        #1;

        // decoder, all 32 codes through the pins (TEST low)
        open("decoder, all 32 codes from TRIM_PIN");
        tprev = '0;
        for (int c = 0; c < 32; c++) begin
            pins = 5'(c);
            #1;
            check(trim === 5'(c), $sformatf("TRIM %b with TRIM_PIN %0d and TEST low", trim, c));
            check(tsrch === 1'b0, $sformatf("TSRCH %b with TEST low", tsrch));
            for (int k = 1; k <= 31; k++)
                check(t[k] === (c >= k), $sformatf("T[%0d] %b at code %0d", k, t[k], c));
            if (c > 0)
                check((t ^ tprev) === (31'b1 << (c - 1)), $sformatf("code %0d: T not one slice from code %0d", c, c - 1));
            tprev = t;
        end
        close();

        // every target over the range: centre and both window edges, pins at 0 and 31
        for (int c = 0; c < 32; c++)
            for (int p = 0; p < 2; p++) begin
                search($sformatf("code %0d centre, pins %0d", c, p * 31), 5'(p * 31), V0 + c * LSB, 0.0);
                search($sformatf("code %0d low edge + 0.3 mV, pins %0d", c, p * 31), 5'(p * 31),
                       V0 + (c - 0.5) * LSB + BUDGET, 0.0);
                search($sformatf("code %0d high edge - 0.3 mV, pins %0d", c, p * 31), 5'(p * 31),
                       V0 + (c + 0.5) * LSB - BUDGET, 0.0);
            end

        // VTGT outside the range
        search("VTGT 10 mV below code 0, pins 31", 5'd31, V0 - 10e-3, 0.0);
        search("VTGT 100 mV below code 0, pins 31", 5'd31, V0 - 100e-3, 0.0);
        search("VTGT 10 mV above code 31, pins 0", 5'd0, V0 + 31 * LSB + 10e-3, 0.0);
        search("VTGT 100 mV above code 31, pins 0", 5'd0, V0 + 31 * LSB + 100e-3, 0.0);

        // comparator offsets at VTGT 0.648 V (code 16)
        search("offset -2.7 mV", 5'd0, VTGT, -2.7e-3);
        search("offset -2.0 mV", 5'd31, VTGT, -2.0e-3);
        search("offset -0.9 mV", 5'd0, VTGT, -0.9e-3);
        search("offset +0.9 mV", 5'd31, VTGT, 0.9e-3);
        search("offset +2.0 mV", 5'd0, VTGT, 2.0e-3);
        search("offset +2.7 mV", 5'd31, VTGT, 2.7e-3);

        // sequence length at 20 kHz
        search($sformatf("sequence: DONE on clock %0d from TEST's rise, 20 kHz", SEQ), 5'd0, VTGT, 0.0);

        // TEST rising next to a CLK edge (R7)
        foreach (dts[i]) begin
            open($sformatf("TEST rises %0.0f ns %s a CLK edge", dts[i] < 0 ? -dts[i] : dts[i], side(dts[i])));
            exp = expected(VTGT + 1.0e-3);
            pins = 5'd31; thr = VTGT + 1.0e-3; ->vchg;
            cycles(40);
            cycle_test(dts[i], 1'b1);
            run_to_done();
            check_found(exp, 1'b1);
            cycle_test(HALF / 2.0, 1'b0);
            close();
        end

        // TEST falling next to a CLK edge mid-search, then a fresh search
        foreach (fall_at[j])
            foreach (dts[i]) begin
                open($sformatf("TEST falls %0.0f ns %s clock %0d, raised again", dts[i] < 0 ? -dts[i] : dts[i],
                               side(dts[i]), fall_at[j]));
                vc = V0 + 21.5 * LSB - BUDGET;
                exp = expected(vc);
                enter(5'd0, vc, 0.0);
                cycles(fall_at[j] - 2);
                cycle_test(dts[i], 1'b0);
                if (fall_at[j] == SEQ)
                    check((dts[i] < 0.0) ? done_edge == -1 : done_edge == SEQ,
                          $sformatf("DONE rose at clock %0d", done_edge));
                cycles(3);
                check(trim === pins && tsrch === 1'b0 && done === 1'b0 && code === 5'd0,
                      $sformatf("3 clocks after TEST fell: TRIM %b TSRCH %b DONE %b CODE %b", trim, tsrch, done, code));
                cycle_test(-HALF / 2.0, 1'b1);
                run_to_done();
                check_found(exp, 1'b1);
                cycle_test(HALF / 2.0, 1'b0);
                close();
            end

        // TEST dropped mid-search and raised again 3 clocks later
        foreach (drop_at[j])
            for (int p = 0; p < 2; p++) begin
                open($sformatf("TEST dropped after clock %0d, raised again, pins %0d", drop_at[j], p * 31));
                vc = p ? V0 + 9.5 * LSB + BUDGET : V0 + 21.5 * LSB - BUDGET;
                exp = expected(vc);
                enter(5'(p * 31), vc, 0.0);
                run_to_done();
                check_found(exp, 1'b1);
                first = code;
                cycle_test(HALF / 2.0, 1'b0);
                cycles(2);
                cycle_test(-HALF / 2.0, 1'b1);
                cycles(drop_at[j] - 1);
                cycle_test(-HALF / 2.0, 1'b0);
                check(done === 1'b0 && tsrch === 1'b0, $sformatf("DONE %b TSRCH %b after the drop", done, tsrch));
                cycles(2);
                cycle_test(-HALF / 2.0, 1'b1);
                run_to_done();
                check_found(exp, 1'b1);
                check(code === first, $sformatf("fresh search found %0d, first %0d", code, first));
                cycle_test(HALF / 2.0, 1'b0);
                close();
            end

        // CLK stopped mid-search and restarted
        foreach (stop_at[j])
            for (int hi = 0; hi < 2; hi++) begin
                open($sformatf("CLK stopped %s after clock %0d for 3 ms", level(hi), stop_at[j]));
                vc = V0 + 12.5 * LSB - BUDGET;
                exp = expected(vc);
                enter(5'd31, vc, 0.0);
                cycles(stop_at[j] - 1 - hi);
                if (hi) #(HALF) clk = 1'b1;
                hold_trim = trim; hold_code = code; hold_done = done;
                #(3.0e6);
                check(trim === hold_trim && code === hold_code && done === hold_done,
                      "TRIM, CODE or DONE moved with CLK stopped");
                if (hi) #(HALF) clk = 1'b0;
                run_to_done();
                check_found(exp, 1'b0);
                cycle_test(HALF / 2.0, 1'b0);
                close();
            end

        // CODE and DONE held while TEST stays high; CMP and TRIM_PIN moving
        open("CODE and DONE held 300 clocks, CMP and TRIM_PIN moving");
        vc = V0 + 21.0 * LSB;
        exp = expected(vc);
        enter(5'd0, vc, 0.0);
        run_to_done();
        check_found(exp, 1'b1);
        moved = 0; toggles = 0;
        for (int i = 0; i < 300; i++) begin
            if (i % 7 == 0) begin
                thr = (i % 14 == 0) ? V0 - 0.1 : V0 + 0.2;
                ->vchg;
            end
            pins = 5'(i);
            last_cmp = cmp;
            cycle();
            if (cmp !== last_cmp) toggles++;
            if (code !== 5'(exp) || done !== 1'b1 || trim !== 5'(exp) || tsrch !== 1'b1) moved++;
        end
        check(toggles > 0, "CMP never moved");
        check(moved == 0, $sformatf("CODE, DONE, TRIM or TSRCH moved on %0d clocks", moved));
        cycle_test(HALF / 2.0, 1'b0);
        close();

        // TRIM_PIN ignored while searching
        open("TRIM_PIN moving while searching");
        vc = V0 + 5.0 * LSB;
        exp = expected(vc);
        enter(5'd17, vc, 0.0);
        moved = 0;
        for (int i = 0; i < LIMIT && done !== 1'b1; i++) begin
            #(HALF / 2.0);
            hold_trim = trim;
            pins = 5'(i * 7);
            #0.1;
            if (tsrch === 1'b1 && trim !== hold_trim) moved++;
            #(HALF / 2.0 - 0.1) clk = 1'b1;
            #(HALF) clk = 1'b0;
        end
        check(moved == 0, $sformatf("TRIM followed TRIM_PIN %0d times while searching", moved));
        check_found(exp, 1'b1);
        cycle_test(HALF / 2.0, 1'b0);
        close();

        // TEST low: TRIM back to TRIM_PIN (mux), all codes
        open("TEST low after a search: TRIM follows TRIM_PIN");
        for (int c = 31; c >= 0; c--) begin
            pins = 5'(c);
            #1;
            check(trim === 5'(c) && t === therm(5'(c)) && tsrch === 1'b0,
                  $sformatf("TRIM %b T %b TSRCH %b with TRIM_PIN %0d", trim, t, tsrch, c));
        end
        cycles(2);
        close();

        // decoder against TRIM over the whole run
        open("decoder follows TRIM at every change");
        check(dec_seen > 1000 && dec_bad == 0, $sformatf("%0d of %0d TRIM changes with T wrong", dec_bad, dec_seen));
        info = $sformatf(" (%0d changes)", dec_seen);
        close();

        if (listing) $display("%0d cases, %0d checks", ncases, checks);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule

`default_nettype wire
