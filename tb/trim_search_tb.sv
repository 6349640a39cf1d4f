`timescale 1ns/1ps

module trim_search_tb;

    parameter int TARGET = 256;

    localparam real CLOCK_NS   = 20.0;
    localparam real PULSE_NS   = 1.0;
    localparam real TIMEOUT_NS = 1.0e6;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       loop  = 1'b0;
    logic [4:0] trim;
    logic       inj;
    logic       busy;
    logic       done;
    logic       fault;

    real   periods [0:31];
    real   period_ns;
    real   value;
    string table_path;
    int    file;
    int    trial = 0;
    logic [4:0] held_code;
    logic [4:0] phase_code = 'x;
    integer     seed;

    logic [9:0] target = 10'(TARGET);

    snipad_trim dut (
        .clk, .rst_n, .start, .loop, .target, .trim, .inj, .busy, .done, .fault
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // pixel loop
    // It free-runs only while inj is high, and a new code acts from the next loop
    // edge. A code whose period the table does not hold yet ends the run, so that
    // the pixel can be simulated at that code and the search run again.
    // Each new code shifts the loop by a phase against clk drawn from the seed, as a
    // tester meets it, so a count rounds either way; a rerun draws the same phases.
    always begin
        wait (inj === 1'b1);
        if (trim !== phase_code) begin
            phase_code = trim;
            #(CLOCK_NS * ((($random(seed) & 32'h7fffffff) % 1000) / 1000.0));
        end
        period_ns = periods[trim];
        if (period_ns <= 0.0) begin
            $display("need_code = %0d", trim);
            $finish(0);
        end
        loop = 1'b1;
        #(PULSE_NS);
        loop = 1'b0;
        #(period_ns - PULSE_NS);
    end

    // trial record
    // A trial ends on the prescaler edge that closes its count.
    always @(posedge clk)
        if (dut.inj && dut.rise && dut.phase == 2'd2) begin
            $display("trial %0d code %0d ticks %0d", trial, dut.trim, dut.ticks);
            trial++;
        end

    // period table
    // One line a code, code 0 first; a period of zero or less is not simulated yet.
    initial begin
        if (TARGET < 1 || TARGET > 1023)
            $fatal(1, "TARGET %0d outside 1 to 1023", TARGET);
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "no loop phase seed given (+seed=N)");
        if (!$value$plusargs("periods=%s", table_path))
            $fatal(1, "no period table given (+periods=FILE)");
        file = $fopen(table_path, "r");
        if (file == 0)
            $fatal(1, "cannot open period table %0s", table_path);
        for (int code = 0; code < 32; code++) begin
            if ($fscanf(file, "%f", value) != 1)
                $fatal(1, "period table %0s has fewer than 32 entries", table_path);
            if (value > 0.0 && value < 2.0 * PULSE_NS)
                $fatal(1, "period %0f ns at code %0d is too short", value, code);
            periods[code] = value;
        end
        $fclose(file);
    end

    // reset, start and result
    // Reset is asserted and released between clk edges on purpose, to exercise the
    // internal synchroniser.
    initial begin
        #7.3 rst_n = 1'b0;
        #(5.0 * CLOCK_NS + 3.1) rst_n = 1'b1;
        if ({inj, busy, done, fault} !== 4'b0000)
            $fatal(1, "status not cleared by reset");

        repeat (4) @(posedge clk);
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;

        wait (done === 1'b1);
        held_code = trim;
        repeat (10) @(posedge clk);
        if (busy !== 1'b0 || inj !== 1'b0)
            $fatal(1, "busy or inj still high after done");
        if (trim !== held_code)
            $fatal(1, "trim not held after done");

        $display("trim_code = %0d", trim);
        $display("search_fault = %0d", fault);
        $finish(0);
    end

    initial begin
        #(TIMEOUT_NS);
        $fatal(1, "search did not finish within %0.0f ns", TIMEOUT_NS);
    end

endmodule
