`timescale 1ns / 1ps

module ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [15:0] data,
    output logic        ready,
    output logic        pol,
    output logic        fire
);

    logic [15:0] hold;
    logic        hold_full;
    logic [15:0] shift;
    logic [3:0]  remaining;
    logic        issued;

    logic accept;
    logic take;

    // a word waiting in hold means the shifter is busy too
    assign ready  = !hold_full;
    assign accept = load && !hold_full;
    assign take   = (remaining == 4'd0) && hold_full;

    // everything moves on the falling edge, half a period away from pend
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hold      <= 16'd0;
            hold_full <= 1'b0;
            shift     <= 16'd0;
            remaining <= 4'd0;
            issued    <= 1'b0;
            pol       <= 1'b0;
            fire      <= 1'b0;
        end else begin
            // pol leads fire by one slot, because pol_drv takes it at the previous pend
            fire <= issued;

            if (remaining != 4'd0) begin
                pol       <= shift[0];
                shift     <= {1'b0, shift[15:1]};
                remaining <= remaining - 4'd1;
                issued    <= 1'b1;
            end else if (take) begin
                pol       <= hold[0];
                shift     <= {1'b0, hold[15:1]};
                remaining <= 4'd15;
                issued    <= 1'b1;
            end else begin
                issued    <= 1'b0;
            end

            if (accept) begin
                hold      <= data;
                hold_full <= 1'b1;
            end else if (take) begin
                hold_full <= 1'b0;
            end
        end
    end

endmodule
