`timescale 1ns/1ps
// ==============================================================================
// spanstep_seq_reset_tb.sv   sequencer outputs after reset from unknown inputs
// ==============================================================================

module spanstep_seq_reset_tb;

    localparam int CODES  = 4;
    localparam int CLOCKS = 4;
    localparam int CASES  = CODES * CLOCKS;

    logic                  rst_n   = 1'bx;
    logic                  running = 1'b0;
    logic [CASES-1:0]      clk;
    logic [CASES-1:0][4:0] code;
    logic [CASES-1:0][4:0] d;
    logic [CASES-1:0]      busy;

    int reads                 = 0;
    int unknowns_before_reset = 0;
    int reset_unknowns        = 0;

    always #25 running = ~running;

    // ------------------------------------------------------------------------------
    // Input values of the cases
    // ------------------------------------------------------------------------------
    function automatic logic [4:0] code_value(int kind);
        case (kind)
            0:       return 5'bxxxxx;
            1:       return 5'bzzzzz;
            2:       return 5'b11111;
            default: return 5'b00000;
        endcase
    endfunction

    // kind 0 is the running clock
    function automatic logic held_clock(int kind);
        case (kind)
            1:       return 1'bx;
            2:       return 1'b0;
            default: return 1'b1;
        endcase
    endfunction

    // ------------------------------------------------------------------------------
    // One fresh sequencer per case, so that each starts unknown
    // ------------------------------------------------------------------------------
    for (genvar index = 0; index < CASES; index++) begin : cases
        if (index % CLOCKS == 0) begin : running_clock
            assign clk[index] = running;
        end else begin : held
            assign clk[index] = held_clock(index % CLOCKS);
        end
        assign code[index] = code_value(index / CLOCKS);

        spanstep_seq sequencer (
            .clk   (clk[index]),
            .rst_n (rst_n),
            .code  (code[index]),
            .d     (d[index]),
            .busy  (busy[index])
        );
    end

    // ------------------------------------------------------------------------------
    // Unknown output bits over every case
    // ------------------------------------------------------------------------------
    function automatic int unknown_bits();
        int         count = 0;
        logic [5:0] outputs;
        for (int index = 0; index < CASES; index++) begin
            outputs = {busy[index], d[index]};
            for (int bit_index = 0; bit_index < 6; bit_index++)
                if ($isunknown(outputs[bit_index])) count++;
        end
        return count;
    endfunction

    task automatic read_after_reset(string moment);
        int count = unknown_bits();
        reads++;
        reset_unknowns += count;
        if (count != 0)
            $display("%0d ns, %s: %0d unknown output bits", $time, moment, count);
    endtask

    // ------------------------------------------------------------------------------
    // Reset sequence
    // ------------------------------------------------------------------------------
    // Release comes at 390 ns, between the running clock's edges at 375 and
    // 425 ns. The last read comes before 425 ns, because an unknown code may
    // spoil d at the first edge after release.
    initial begin
        #60  unknowns_before_reset = unknown_bits();
        #40  rst_n = 1'b0;
        #1   read_after_reset("reset asserted");
        #99  read_after_reset("reset held over two edges");
        #180 read_after_reset("reset held over six edges");
        #10  rst_n = 1'b1;
        #1   read_after_reset("reset released");
        #29  read_after_reset("before the next edge");

        $display("reads = %0d", reads);
        $display("unknowns_before_reset = %0d", unknowns_before_reset);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
