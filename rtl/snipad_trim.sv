`timescale 1ns/1ps

module snipad_trim #(
    // loop cycles a count = 2**PRESCALE_BITS; 8 for production, shorter in whole-loop simulation
    parameter int PRESCALE_BITS = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       loop,
    input  logic [9:0] target,
    output logic [4:0] trim,
    output logic       inj,
    output logic       busy,
    output logic       done,
    output logic       fault
);

    typedef enum logic [1:0] {
        ALIGN,
        SETTLE,
        MEASURE
    } phase_t;

    localparam logic [9:0] TICKS_FULL = 10'h3ff;

    // reset synchroniser
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // loop prescaler
    // rst_n clears it directly because the loop may be stopped. The release is not
    // synchronised to loop, which is harmless since the first period is never counted.
    logic [PRESCALE_BITS-1:0] prescaler;

    always_ff @(posedge loop or negedge rst_n)
        if (!rst_n) prescaler <= '0;
        else        prescaler <= prescaler + 1'b1;

    // prescaler msb into clk domain
    logic [2:0] msb_pipe;
    logic       rise;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) msb_pipe <= '0;
        else          msb_pipe <= {msb_pipe[1:0], prescaler[PRESCALE_BITS-1]};

    assign rise = msb_pipe[1] & ~msb_pipe[2];

    // start edge
    // A rising edge of start begins a search, so start can be a pulse or a level.
    // start must be synchronous to clk, and an edge while busy is ignored.
    logic start_last;
    logic launch;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) start_last <= 1'b0;
        else          start_last <= start;

    assign launch = start & ~start_last & ~inj;

    // tick counter
    // It restarts at 1 on every edge, so at the next edge it holds the number of clk
    // periods between the two. When it saturates before an edge the watchdog trips.
    logic [9:0] ticks;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)                 ticks <= '0;
        else if (rise || launch)      ticks <= 10'd1;
        else if (ticks != TICKS_FULL) ticks <= ticks + 10'd1;

    // search state
    phase_t     phase;
    logic [2:0] trial;
    logic [4:0] code;
    logic [9:0] low_count;
    logic [9:0] high_count;
    logic       low_valid;

    function automatic logic [9:0] distance(input logic [9:0] count);
        return (count >= target) ? count - target : target - count;
    endfunction

    // bit trials
    logic       keep;
    logic [4:0] kept_code;
    logic       kept_valid;

    assign keep       = ticks >= target;
    assign kept_code  = keep ? trim : code;
    assign kept_valid = low_valid | keep;

    // nearer of the kept code and the one above
    // The code above a kept code is the trial of its lowest cleared bit, and every
    // trial after that one was kept, so high_count still holds its count and the
    // choice needs no further trial.
    logic [9:0] lower_count;
    logic [9:0] upper_count;
    logic [4:0] near_code;

    assign lower_count = keep ? ticks : low_count;
    assign upper_count = keep ? high_count : ticks;
    assign near_code   = (distance(upper_count) < distance(lower_count)) ? kept_code + 5'd1 : kept_code;

    // code 0 trial
    // With no bit kept, code 0 has no count yet, so a sixth trial measures it and
    // code 1 has its count from the bit 0 trial.
    logic [4:0] final_code;

    assign final_code = (distance(high_count) < distance(ticks)) ? 5'd1 : 5'd0;

    // sequencer
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            phase      <= ALIGN;
            trial      <= '0;
            code       <= '0;
            low_count  <= '0;
            high_count <= '0;
            low_valid  <= 1'b0;
            trim       <= '0;
            inj        <= 1'b0;
            done       <= 1'b0;
            fault      <= 1'b0;
        end else if (launch) begin
            // first trial
            phase     <= ALIGN;
            trial     <= '0;
            code      <= '0;
            low_valid <= 1'b0;
            trim      <= 5'b10000;
            inj       <= 1'b1;
            done      <= 1'b0;
            fault     <= 1'b0;
        end else if (inj && !rise && ticks == TICKS_FULL) begin
            // a fault also raises done, so a master waiting on done sees the end
            trim  <= code;
            inj   <= 1'b0;
            done  <= 1'b1;
            fault <= 1'b1;
        end else if (inj && rise) begin
            case (phase)
                ALIGN:  phase <= SETTLE;
                SETTLE: phase <= MEASURE;
                default: begin
                    phase <= SETTLE;
                    trial <= trial + 3'd1;
                    if (trial == 3'd5) begin
                        code <= final_code;
                        trim <= final_code;
                        inj  <= 1'b0;
                        done <= 1'b1;
                    end else begin
                        code      <= kept_code;
                        low_valid <= kept_valid;
                        if (keep) low_count  <= ticks;
                        else      high_count <= ticks;

                        if (trial != 3'd4)
                            trim <= kept_code | (5'b01000 >> trial);
                        else if (kept_code == 5'd31) begin
                            trim <= kept_code;
                            inj  <= 1'b0;
                            done <= 1'b1;
                        end else if (kept_valid) begin
                            code <= near_code;
                            trim <= near_code;
                            inj  <= 1'b0;
                            done <= 1'b1;
                        end else
                            trim <= kept_code;
                    end
                end
            endcase
        end

    assign busy = inj;

endmodule
