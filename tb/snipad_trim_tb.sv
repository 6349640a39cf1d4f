`timescale 1ns/1ps

module snipad_trim_tb;

    localparam int  PRESCALE_BITS = 8;
    localparam real CLOCK_NS      = 20.0;
    localparam real CYCLES        = 2.0 ** PRESCALE_BITS;
    localparam int  CODES         = 32;
    localparam real LOW_NS        = 1.0;
    localparam int  SEARCH_CYCLES = 20000;
    localparam int  HOLD_CYCLES   = 10;
    localparam real RUN_LIMIT_NS  = 1.0e8;

    // Each count may be off by one tick with the clock phase, so two distances can
    // differ by up to two ticks from the table's. Nearer than that, either code passes.
    localparam real TIE_TICKS = 2.0;

    // dac law
    localparam int RAMP_BASE_UNITS      = 80;
    localparam int REFERENCE_BASE_UNITS = 40;
    localparam int GROUPS               = 5;
    localparam int NOMINAL_CODE         = 13;
    localparam int SAMPLES              = 4;

    // corners
    localparam int CORNERS = 3;

    string corner_name       [CORNERS] = '{"tt", "ss_cold", "ff_hot"};
    real   corner_nominal_ns [CORNERS] = '{21.6, 28.0, 16.5};
    real   corner_fixed_ns   [CORNERS] = '{0.9, 1.4, 0.6};
    real   corner_shrink_ns  [CORNERS] = '{1.0, 1.6, 0.7};
    real   corner_sigma      [CORNERS] = '{0.02, 0.03, 0.015};
    int    targets           [3]       = '{265, 240, 290};

    logic       clk    = 1'b0;
    logic       rst_n  = 1'b1;
    logic       start  = 1'b0;
    logic       loop   = 1'b0;
    logic [9:0] target = 10'd265;
    logic [4:0] trim;
    logic       inj;
    logic       busy;
    logic       done;
    logic       fault;

    snipad_trim #(.PRESCALE_BITS(PRESCALE_BITS)) dut (
        .clk, .rst_n, .start, .loop, .target, .trim, .inj, .busy, .done, .fault
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // pixel loop
    // The period is taken at each rising edge, so a new code acts from the next edge on.
    // The loop stops after stop_edges edges, and on an unknown code.
    real periods [CODES];
    real phase_ns   = 0.0;
    int  stop_edges = -1;
    int  loop_edges = 0;
    real period_ns;

    always begin
        wait (inj === 1'b1);
        #(phase_ns);
        while (inj === 1'b1 && (stop_edges < 0 || loop_edges < stop_edges)) begin
            if ($isunknown(trim)) break;
            period_ns = periods[trim];
            loop = 1'b1;
            loop_edges++;
            #(period_ns - LOW_NS);
            loop = 1'b0;
            #(LOW_NS);
        end
        wait (inj !== 1'b1);
    end

    // units of one die
    real    ramp_base;
    real    reference_base;
    real    ramp_group      [GROUPS];
    real    reference_group [GROUPS];
    integer draw_seed;

    function automatic real unit_draw(input real sigma);
        return 1.0 + sigma * $dist_normal(draw_seed, 0, 1000000) / 1.0e6;
    endfunction

    task automatic draw_die(input real sigma, input integer seed);
        draw_seed = seed;
        ramp_base = 0.0;
        reference_base = 0.0;
        for (int unit = 0; unit < RAMP_BASE_UNITS; unit++)
            ramp_base += unit_draw(sigma);
        for (int unit = 0; unit < REFERENCE_BASE_UNITS; unit++)
            reference_base += unit_draw(sigma);
        for (int group = 0; group < GROUPS; group++) begin
            ramp_group[group] = 0.0;
            reference_group[group] = 0.0;
            for (int unit = 0; unit < (1 << group); unit++) begin
                ramp_group[group] += unit_draw(sigma);
                reference_group[group] += unit_draw(sigma);
            end
        end
    endtask

    function automatic void ideal_die;
        ramp_base = RAMP_BASE_UNITS;
        reference_base = REFERENCE_BASE_UNITS;
        for (int group = 0; group < GROUPS; group++) begin
            ramp_group[group] = 1 << group;
            reference_group[group] = 1 << group;
        end
    endfunction

    // ramp slope S(k) and trip level V(k)
    function automatic real slope(input int code);
        real sum = ramp_base;
        for (int group = 0; group < GROUPS; group++)
            if (code[group]) sum += ramp_group[group];
        return sum;
    endfunction

    function automatic real level(input int code);
        real sum = reference_base;
        for (int group = 0; group < GROUPS; group++)
            if (!code[group]) sum += reference_group[group];
        return sum;
    endfunction

    // P(k) = F0 + F1 S(0)/S(k) + T V(k)/S(k)
    function automatic real fixed_part(input real fixed_ns, input real shrink_ns, input int code);
        return fixed_ns + shrink_ns * slope(0) / slope(code);
    endfunction

    function automatic real scale_for(input real nominal_ns, input real fixed_ns, input real shrink_ns);
        ideal_die();
        return (nominal_ns - fixed_part(fixed_ns, shrink_ns, NOMINAL_CODE))
               / (level(NOMINAL_CODE) / slope(NOMINAL_CODE));
    endfunction

    // the scale that puts the target exactly halfway between the counts of code and code + 1
    function automatic real scale_for_tie(input int ticks, input int code, input real fixed_ns,
                                          input real shrink_ns);
        return (2.0 * ticks * CLOCK_NS / CYCLES - fixed_part(fixed_ns, shrink_ns, code)
                - fixed_part(fixed_ns, shrink_ns, code + 1))
               / (level(code) / slope(code) + level(code + 1) / slope(code + 1));
    endfunction

    function automatic real count_of(input int code);
        return CYCLES * periods[code] / CLOCK_NS;
    endfunction

    // An msb-first search finds the nearest code only on a monotonic table. The dac law
    // with a few percent of unit mismatch gives one, and a table that is not is refused.
    task automatic fill_table(input string name, input real fixed_ns, input real shrink_ns,
                              input real scale);
        for (int code = 0; code < CODES; code++)
            periods[code] = fixed_part(fixed_ns, shrink_ns, code) + scale * level(code) / slope(code);
        for (int code = 1; code < CODES; code++)
            if (periods[code] >= periods[code - 1])
                $fatal(1, "table %0s not monotonic at code %0d", name, code);
        if (count_of(0) > 1000.0 || periods[CODES - 1] < 4.0 * LOW_NS)
            $fatal(1, "table %0s outside the counter's range", name);
        $display("table %-12s P(0) %6.3f ns, P(%0d) %6.3f ns, P(31) %6.3f ns, counts %5.1f to %5.1f",
                 name, periods[0], NOMINAL_CODE, periods[NOMINAL_CODE], periods[CODES - 1],
                 count_of(0), count_of(CODES - 1));
    endtask

    // nearest code straight from the table
    int best;
    int second;
    bit either;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic nearest(input int ticks);
        real distance [CODES];
        for (int code = 0; code < CODES; code++)
            distance[code] = magnitude(count_of(code) - ticks);
        best = 0;
        for (int code = 1; code < CODES; code++)
            if (distance[code] < distance[best]) best = code;
        second = (best == 0) ? 1 : 0;
        for (int code = 0; code < CODES; code++)
            if (code != best && distance[code] < distance[second]) second = code;
        either = distance[second] - distance[best] < TIE_TICKS;
    endtask

    // checks
    int    failures = 0;
    int    searches = 0;
    string notes;

    task automatic require(input bit ok, input string what);
        if (!ok) begin
            failures++;
            notes = {notes, " ", what};
        end
    endtask

    function automatic string verdict();
        if (notes == "") return "pass";
        return {"FAIL:", notes};
    endfunction

    // reset, asserted and released between clk edges
    task automatic reset_pulse;
        @(negedge clk);
        #3.7 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        #5.1 rst_n = 1'b1;
        repeat (4) @(negedge clk);
    endtask

    integer phase_seed = 731;

    task automatic next_phase;
        phase_ns = $dist_uniform(phase_seed, 0, 1999) / 100.0;
    endtask

    // one search, from the start pulse until done has been held
    // A second start can be raised at again_at cycles for again_cycles cycles.
    logic [4:0] found;
    logic       found_fault;
    bit         launched;
    bit         held;
    int         done_cycle;

    function automatic bit holding();
        return {done, busy, inj, fault, trim} === {3'b100, found_fault, found};
    endfunction

    task automatic search(input int ticks, input int stop_at, input int again_at,
                          input int again_cycles);
        searches++;
        target = 10'(ticks);
        stop_edges = stop_at;
        loop_edges = 0;
        done_cycle = -1;
        found = 'x;
        found_fault = 'x;
        held = 1'b1;

        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        launched = busy === 1'b1 && inj === 1'b1 && done === 1'b0 && fault === 1'b0;

        for (int cycle = 1; cycle <= SEARCH_CYCLES; cycle++) begin
            @(negedge clk);
            if (cycle == again_at) start = 1'b1;
            if (cycle == again_at + again_cycles) start = 1'b0;
            if (done_cycle < 0 && done === 1'b1) begin
                done_cycle = cycle;
                found = trim;
                found_fault = fault;
            end
            if (done_cycle >= 0 && !holding())
                held = 1'b0;
            if (done_cycle >= 0 && cycle >= done_cycle + HOLD_CYCLES && cycle > again_at + again_cycles)
                break;
        end
        start = 1'b0;
    endtask

    function automatic string nearest_text();
        if (either) return $sformatf("%0d or %0d", best, second);
        return $sformatf("%0d (%0.1f ticks)", best, count_of(best));
    endfunction

    task automatic check_search;
        require(launched, "no busy after start");
        require(done_cycle >= 0, "no done");
        require(held, "outputs not held after done");
    endtask

    task automatic check_fault;
        check_search();
        require(found_fault === 1'b1, "no fault");
    endtask

    task automatic check_code(input int ticks);
        nearest(ticks);
        check_search();
        require(found_fault === 1'b0, "fault");
        require(found === best || (either && found === second), "code");
    endtask

    // cases
    task automatic code_case(input string name, input int ticks);
        notes = "";
        next_phase();
        search(ticks, -1, -1, 0);
        check_code(ticks);
        $display("case %-22s target %4d  found %2d  nearest %-17s %5d cycles  %s",
                 name, ticks, found, nearest_text(), done_cycle, verdict());
    endtask

    task automatic stall_case(input string name, input int ticks, input int stop_at);
        notes = "";
        next_phase();
        search(ticks, stop_at, -1, 0);
        check_fault();
        $display("case %-22s target %4d  loop stops after %0d edges, done after %0d cycles, fault %b  %s",
                 name, ticks, stop_at, done_cycle, found_fault, verdict());
        code_case({name, "_again"}, ticks);
    endtask

    // The same search from reset with and without a second start, so that both see the
    // same prescaler and clock phase and must take exactly as many cycles. A level is
    // raised shortly before done and held past it.
    task automatic busy_case(input string name, input int ticks, input bit level);
        int  plain_cycles;
        int  again_at;
        int  again_cycles;
        real phase;
        notes = "";
        next_phase();
        phase = phase_ns;
        reset_pulse();
        search(ticks, -1, -1, 0);
        plain_cycles = done_cycle;
        again_at = level ? plain_cycles - 200 : plain_cycles / 4;
        again_cycles = level ? 400 : 2;

        reset_pulse();
        phase_ns = phase;
        search(ticks, -1, again_at, again_cycles);
        check_code(ticks);
        require(done_cycle == plain_cycles, "search restarted");
        $display("case %-22s target %4d  found %2d  nearest %-17s start again at cycle %0d for %0d, done at %0d of %0d  %s",
                 name, ticks, found, nearest_text(), again_at, again_cycles, done_cycle, plain_cycles,
                 verdict());
    endtask

    task automatic reset_case(input string name, input int ticks, input int reset_at);
        notes = "";
        next_phase();
        target = 10'(ticks);
        stop_edges = -1;
        loop_edges = 0;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (reset_at) @(negedge clk);
        require(busy === 1'b1, "not busy before reset");

        #3.7 rst_n = 1'b0;
        #1.0 require({trim, inj, busy, done, fault} === '0, "outputs not cleared at reset");
        repeat (3) @(negedge clk);
        require({trim, inj, busy, done, fault} === '0, "outputs not cleared during reset");
        #5.1 rst_n = 1'b1;
        repeat (HOLD_CYCLES) @(negedge clk);
        require({trim, inj, busy, done, fault} === '0, "outputs not clear after reset");
        $display("case %-22s target %4d  reset at cycle %0d  %s", name, ticks, reset_at, verdict());
        code_case({name, "_again"}, ticks);
    endtask

    // photons after done
    // OUT keeps pulsing after a search, so loop runs at any rate and phase while the
    // outputs must hold. Each pattern gives the prescaler PHOTON_WRAPS wraps, and its
    // phase is the delay from a clk rise to the first edge.
    localparam int PHOTON_WRAPS = 16;
    localparam int PHOTON_EDGES = PHOTON_WRAPS << PRESCALE_BITS;
    localparam int PATTERNS     = 10;

    string pattern_name   [PATTERNS] = '{"3ns", "7ns", "20ns_early", "20ns_rise", "20ns_late",
                                         "40ns_fall", "20ns_drift", "138ns", "300ns", "random"};
    real   pattern_period [PATTERNS] = '{3.0, 7.3, 20.0, 20.0, 20.0, 40.0, 20.011, 137.7, 300.0, 40.0};
    real   pattern_high   [PATTERNS] = '{1.0, 2.0, 1.0, 1.0, 1.0, 5.0, 1.0, 3.0, 150.0, 1.0};
    real   pattern_phase  [PATTERNS] = '{0.4, 0.0, 19.999, 0.0, 0.001, 10.0, 0.0, 3.3, 7.0, 0.0};
    bit    pattern_random [PATTERNS] = '{0, 0, 0, 0, 0, 0, 0, 0, 0, 1};

    integer photon_seed = 4421;
    bit     photons_on;
    bit     still;
    int     rises;
    int     watched;
    real    spacing_ns;
    int     mean_ps;

    // A random spacing is the pulse and LOW_NS plus an exponential draw, so that the
    // mean is the pattern's period.
    task automatic photons(input int pattern);
        still = 1'b1;
        rises = 0;
        watched = 0;
        photons_on = 1'b1;
        mean_ps = $rtoi(1000.0 * (pattern_period[pattern] - pattern_high[pattern] - LOW_NS));
        fork
            begin
                @(posedge clk) #(pattern_phase[pattern]);
                repeat (PHOTON_EDGES) begin
                    spacing_ns = pattern_period[pattern];
                    if (pattern_random[pattern])
                        spacing_ns = pattern_high[pattern] + LOW_NS + $dist_exponential(photon_seed, mean_ps) / 1000.0;
                    loop = 1'b1;
                    #(pattern_high[pattern]) loop = 1'b0;
                    #(spacing_ns - pattern_high[pattern]);
                end
                photons_on = 1'b0;
            end
            while (photons_on) begin
                @(negedge clk);
                watched++;
                if (!holding()) still = 1'b0;
                if (dut.rise === 1'b1) rises++;
            end
        join
    endtask

    task automatic photon_case(input string name, input int ticks, input int stop_at);
        notes = "";
        next_phase();
        search(ticks, stop_at, -1, 0);
        if (stop_at < 0) check_code(ticks);
        else             check_fault();
        $display("case %-22s target %4d  found %2d  fault %b  done after %0d cycles  %s",
                 name, ticks, found, found_fault, done_cycle, verdict());

        for (int pattern = 0; pattern < PATTERNS; pattern++) begin
            notes = "";
            photons(pattern);
            require(still, "outputs moved after done");
            require(rises >= PHOTON_WRAPS - 1, "too few msb rises");
            $display("case %-22s period %7.3f ns  high %7.3f ns  phase %6.3f ns  %0d edges, %0d msb rises in %0d cycles  %s",
                     {name, "_", pattern_name[pattern]}, pattern_period[pattern], pattern_high[pattern],
                     pattern_phase[pattern], PHOTON_EDGES, rises, watched, verdict());
        end
    endtask

    // hard tables, on the first tt die
    task automatic hard_cases;
        real scale;

        scale = scale_for(corner_nominal_ns[0], corner_fixed_ns[0], corner_shrink_ns[0]);
        draw_die(corner_sigma[0], 1000);
        fill_table("tt_s0", corner_fixed_ns[0], corner_shrink_ns[0], scale);

        // best code at either end, and beyond reach
        code_case("end0_above", $rtoi(count_of(0) + 0.5) - 1);
        code_case("end0_below", $rtoi(count_of(0) + 0.5) + 3);
        code_case("end0_beyond", $rtoi(count_of(0) + 0.5) + 60);
        code_case("end31_above", $rtoi(count_of(31) + 0.5) - 3);
        code_case("end31_below", $rtoi(count_of(31) + 0.5) + 1);
        code_case("end31_beyond", $rtoi(count_of(31) + 0.5) - 60);

        // the loop stops before any edge, early and late in the search
        stall_case("stall_before", 265, 0);
        stall_case("stall_early", 265, 3 * (1 << PRESCALE_BITS) + 37);
        stall_case("stall_late", 265, 9 * (1 << PRESCALE_BITS) + 5);

        // a start while busy, as a pulse and as a level held past done
        busy_case("busy_pulse", 265, 1'b0);
        busy_case("busy_level", 265, 1'b1);

        reset_case("reset_mid", 265, 2500);

        // photons after a found code, at either end and after a fault
        photon_case("after_code", 265, -1);
        photon_case("after_end0", $rtoi(count_of(0) + 0.5) + 60, -1);
        photon_case("after_end31", $rtoi(count_of(31) + 0.5) - 60, -1);
        photon_case("after_fault", 265, 5 * (1 << PRESCALE_BITS) + 11);

        // two codes equally near
        for (int code = 0; code < CODES - 1; code += 15) begin
            scale = scale_for_tie(265, code, corner_fixed_ns[0], corner_shrink_ns[0]);
            fill_table($sformatf("tie_%0d_%0d", code, code + 1), corner_fixed_ns[0], corner_shrink_ns[0], scale);
            code_case($sformatf("tie_%0d_%0d", code, code + 1), 265);
        end
    endtask

    initial begin
        real scale;
        string name;

        reset_pulse();

        // dies at each corner
        for (int corner = 0; corner < CORNERS; corner++) begin
            scale = scale_for(corner_nominal_ns[corner], corner_fixed_ns[corner], corner_shrink_ns[corner]);
            for (int sample = 0; sample < SAMPLES; sample++) begin
                name = $sformatf("%0s_s%0d", corner_name[corner], sample);
                draw_die(corner_sigma[corner], 1000 + 100 * corner + sample);
                fill_table(name, corner_fixed_ns[corner], corner_shrink_ns[corner], scale);
                foreach (targets[index])
                    code_case($sformatf("%0s_t%0d", name, targets[index]), targets[index]);
            end
        end

        hard_cases();

        $display("searches = %0d", searches);
        $display("failures = %0d", failures);
        $finish(0);
    end

    initial begin
        #(RUN_LIMIT_NS);
        $fatal(1, "bench did not end within %0.0f ns", RUN_LIMIT_NS);
    end

endmodule
