`timescale 1ns/1ps
// ==============================================================================
// spanstep_seq.sv   rise-before-fall sequencer for the attenuation bits
// ==============================================================================

module spanstep_seq #(
    parameter int SETTLE_CYCLES = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] code,
    output logic [4:0] d,
    output logic       busy
);

    localparam int COUNT_WIDTH = $clog2(SETTLE_CYCLES + 1);

    logic [4:0]             target;
    logic [COUNT_WIDTH-1:0] count;

    // Rising bits first, falling bits after the wait
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            d      <= 5'b11111;
            target <= 5'b11111;
            busy   <= 1'b0;
            count  <= '0;
        end else if (busy) begin
            if (count == '0) begin
                d    <= target;
                busy <= 1'b0;
            end else begin
                count <= count - 1'b1;
            end
        end else if (code != d) begin
            d      <= d | code;
            target <= code;
            busy   <= 1'b1;
            count  <= COUNT_WIDTH'(SETTLE_CYCLES - 1);
        end
    end

endmodule
