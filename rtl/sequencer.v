// Address sequencer of the column slice

`timescale 1us / 1ns

module sequencer #(
    parameter DWELL = 25,
    parameter ADDRESSES = 8
) (
    input  wire                 clk,
    input  wire                 rst,
    output reg  [ADDRESSES-1:0] sel
);

    localparam COUNT_BITS = $clog2(DWELL);
    localparam ADDRESS_BITS = $clog2(ADDRESSES);
    localparam [31:0] COUNT_LAST = DWELL - 1;
    localparam [31:0] ADDRESS_LAST = ADDRESSES - 1;

    reg [COUNT_BITS-1:0]   count;
    reg [ADDRESS_BITS-1:0] address;

    wire                    last = (count == COUNT_LAST[COUNT_BITS-1:0]);
    wire [COUNT_BITS-1:0]   count_next = last ? {COUNT_BITS{1'b0}} : count + 1'b1;
    wire [ADDRESS_BITS-1:0] address_next = !last ? address
                                           : (address == ADDRESS_LAST[ADDRESS_BITS-1:0]) ? {ADDRESS_BITS{1'b0}}
                                           : address + 1'b1;

    // Count 0 of every address is the all-low clock, so the select lines
    // come from flops and one falls a whole clock before the next rises
    always @(posedge clk or posedge rst) begin
        if (rst) begin
            count   <= {COUNT_BITS{1'b0}};
            address <= {ADDRESS_BITS{1'b0}};
            sel     <= {ADDRESSES{1'b0}};
        end else begin
            count   <= count_next;
            address <= address_next;
            sel     <= (count_next == 0) ? {ADDRESSES{1'b0}}
                       : {{(ADDRESSES-1){1'b0}}, 1'b1} << address_next;
        end
    end

endmodule
