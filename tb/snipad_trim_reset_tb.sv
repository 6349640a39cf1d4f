`timescale 1ns/1ps

module snipad_trim_reset_tb;

    localparam int  PRESCALE_BITS = 8;
    localparam real CLOCK_NS      = 20.0;
    localparam real PERIOD_NS     = 20.7;
    localparam real LOW_NS        = 1.0;
    localparam int  HELD_CYCLES   = 6;
    localparam int  AFTER_CYCLES  = 10;
    localparam int  SEARCH_CYCLES = 2000;

    // input sets before reset: unknown, all low, all high, and a running loop
    localparam int VARIANTS = 4;

    string variant_name [VARIANTS] = '{"x", "low", "high", "running"};

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start  [VARIANTS];
    logic       loop   [VARIANTS];
    logic [9:0] target [VARIANTS];
    logic [4:0] trim   [VARIANTS];
    logic       inj    [VARIANTS];
    logic       busy   [VARIANTS];
    logic       done   [VARIANTS];
    logic       fault  [VARIANTS];
    bit         free_run [VARIANTS];

    always #(CLOCK_NS / 2.0) clk = ~clk;

    for (genvar variant = 0; variant < VARIANTS; variant++) begin : pixel
        snipad_trim #(.PRESCALE_BITS(PRESCALE_BITS)) dut (
            .clk,
            .rst_n,
            .start  (start[variant]),
            .loop   (loop[variant]),
            .target (target[variant]),
            .trim   (trim[variant]),
            .inj    (inj[variant]),
            .busy   (busy[variant]),
            .done   (done[variant]),
            .fault  (fault[variant])
        );

        // pixel loop, running while inj is high or while free_run is set
        always begin
            wait (inj[variant] === 1'b1 || free_run[variant]);
            loop[variant] = 1'b1;
            #(PERIOD_NS - LOW_NS);
            loop[variant] = 1'b0;
            #(LOW_NS);
        end
    end

    // unknown output bits
    int unknowns = 0;

    function automatic int unknown_bits(input int variant);
        logic [8:0] outputs;
        int count = 0;
        outputs = {trim[variant], inj[variant], busy[variant], done[variant], fault[variant]};
        for (int bit_index = 0; bit_index < 9; bit_index++)
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) count++;
        return count;
    endfunction

    task automatic check(input string instant);
        int count;
        for (int variant = 0; variant < VARIANTS; variant++) begin
            count = unknown_bits(variant);
            unknowns += count;
            $display("reset %-36s inputs %-7s  trim %b inj %b busy %b done %b fault %b  unknown bits %0d",
                     instant, variant_name[variant], trim[variant], inj[variant], busy[variant],
                     done[variant], fault[variant], count);
        end
    endtask

    task automatic idle_inputs;
        for (int variant = 0; variant < VARIANTS; variant++) begin
            start[variant] = 1'b0;
            target[variant] = 10'd265;
            free_run[variant] = 1'b0;
        end
    endtask

    initial begin
        // inputs before reset
        for (int variant = 0; variant < VARIANTS; variant++) begin
            free_run[variant] = 1'b0;
            case (variant)
                0: begin start[variant] = 'x; loop[variant] = 'x; target[variant] = 'x; end
                1: begin start[variant] = '0; loop[variant] = '0; target[variant] = '0; end
                2: begin start[variant] = '1; loop[variant] = '1; target[variant] = '1; end
                default: begin
                    start[variant] = '0;
                    loop[variant] = '0;
                    target[variant] = 10'd265;
                    free_run[variant] = 1'b1;
                end
            endcase
        end

        // reset from the unknown state, asserted between clk edges
        #13.3 rst_n = 1'b0;
        #0.5 check("asserted");
        repeat (HELD_CYCLES) @(posedge clk);
        #1.0 check("held");

        // Inputs return to idle while reset is still held. The loop stops low, as OUT does
        // once inj has fallen.
        idle_inputs();
        repeat (2) @(posedge clk);
        #(PERIOD_NS + 1.0);
        for (int variant = 0; variant < VARIANTS; variant++)
            loop[variant] = 1'b0;
        #1.0 check("held, inputs idle");

        @(negedge clk);
        #3.1 rst_n = 1'b1;
        for (int cycle = 1; cycle <= AFTER_CYCLES; cycle++) begin
            @(negedge clk);
            check($sformatf("released, cycle %0d", cycle));
        end

        // reset during a running search
        for (int variant = 0; variant < VARIANTS; variant++)
            start[variant] = 1'b1;
        @(negedge clk);
        for (int variant = 0; variant < VARIANTS; variant++)
            start[variant] = 1'b0;
        repeat (SEARCH_CYCLES) @(negedge clk);
        for (int variant = 0; variant < VARIANTS; variant++)
            $display("reset %-36s inputs %-7s  busy %b", "search running", variant_name[variant], busy[variant]);

        #7.7 rst_n = 1'b0;
        #0.5 check("asserted in search");
        repeat (HELD_CYCLES) @(posedge clk);
        #1.0 check("held in search");
        @(negedge clk);
        #3.1 rst_n = 1'b1;
        for (int cycle = 1; cycle <= AFTER_CYCLES; cycle++) begin
            @(negedge clk);
            check($sformatf("released after search, cycle %0d", cycle));
        end

        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
