`timescale 1ns/1ps

module snipad_trim_cosim #(
    parameter int  PRESCALE_BITS   = 4,
    parameter int  TARGET          = 16,
    parameter int  RESET_CYCLES    = 4,
    parameter int  PHOTON_CYCLES   = 5,
    parameter int  RECORD_CYCLES   = 5,
    // 0 runs the whole search; N ends the record after the N-th trial
    parameter int  TRIALS          = 0
) (
    input  logic       clk,
    input  logic       loop,
    output logic [4:0] trim_b,
    output logic       inj_b,
    output logic       photon,
    output logic       finish
);

    logic       rst_n;
    logic       start = 1'b0;
    logic [4:0] trim;
    logic       inj;
    logic       busy;
    logic       done;
    logic       fault;

    snipad_trim #(
        .PRESCALE_BITS(PRESCALE_BITS)
    ) dut (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .loop  (loop),
        .target(10'(TARGET)),
        .trim  (trim),
        .inj   (inj),
        .busy  (busy),
        .done  (done),
        .fault (fault)
    );

    // log in the run folder
    // Lines go to a file of their own and are flushed at once, because the
    // simulator's standard output is shared with ngspice.
    int log_file;

    initial log_file = $fopen("trials.log", "w");

    task automatic note(input string text);
        $fdisplay(log_file, "loop: %s", text);
        $fflush(log_file);
    endtask

    // the pixel's kit inverters invert again
    assign trim_b = ~trim;
    assign inj_b  = ~inj;

    // reset, then one start pulse
    // rst_n falls at 1 ns rather than starting low, so the prescaler sees its edge.
    int cycle = 0;

    initial begin
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
    end

    always @(posedge clk) begin
        if (cycle < RESET_CYCLES + 8) cycle <= cycle + 1;
        rst_n <= cycle >= RESET_CYCLES;
        start <= cycle == RESET_CYCLES + 4;
        if (start) note($sformatf("start at %0.3f ns target %0d", $realtime, TARGET));
    end

    // trials, sampled on the edge that ends each measure phase
    always @(posedge clk)
        if (dut.reset_n && dut.inj && dut.rise && dut.phase == 2'd2) begin
            note($sformatf("trial %0d code %0d ticks %0d at %0.3f ns",
                           dut.trial, dut.trim, dut.ticks, $realtime));
            if (TRIALS != 0 && dut.trial == TRIALS - 1) finish = 1'b1;
        end

    // end of the search, one photon, and the end of the record
    // Every output change follows an input edge, because d_cosim cannot take back an
    // output that the logic timed by itself once ngspice shortens its step. The photon
    // starts on a rising clock edge and ends on the next falling one, 10 ns later, when
    // the pixel is quenched and still in its hold-off, so it is counted once; finish
    // lets ngspice stop the run.
    initial begin
        photon = 1'b0;
        finish = 1'b0;
    end

    always @(posedge done) begin
        #0.001;
        note($sformatf("done code %0d fault %0d inj %0d at %0.3f ns", trim, fault, inj, $realtime));
        repeat (PHOTON_CYCLES) @(posedge clk);
        photon = 1'b1;
        note($sformatf("photon at %0.3f ns", $realtime));
        @(negedge clk);
        photon = 1'b0;
        repeat (RECORD_CYCLES) @(posedge clk);
        finish = 1'b1;
    end

endmodule
