// Test-mode controller of the first-gauge preamplifier.
// A tester shifts an 8-bit command in on test_data, MSB first, one bit per rising
// test_clk while test_load is low. A rising test_clk with test_load high applies the
// command if exactly 8 bits came in since the last apply or reset and the upper nibble
// is the key; any other apply, and rst_n, return the preamp to normal mode, mux off.

`timescale 1ns / 1ps

module fg_testctl (
    input  logic test_clk,
    input  logic test_data,
    input  logic test_load,
    input  logic rst_n,
    output logic sel_bridge,
    output logic sel_short,
    output logic sel_drive,
    output logic sel_outp,
    output logic sel_outn
);

    localparam logic [3:0] KEY = 4'b1010;

    // input modes
    localparam logic [1:0] MODE_SHORT = 2'b01;
    localparam logic [1:0] MODE_DRIVE = 2'b10;

    // mux channels
    localparam logic [1:0] MUX_OUTP = 2'b01;
    localparam logic [1:0] MUX_OUTN = 2'b10;

    logic [7:0] command;
    logic [3:0] count;
    logic       complete;

    // The count stops at 9, so any number of extra bits still reads as more than 8.
    assign complete = (count == 4'd8) && (command[7:4] == KEY);

    always_ff @(posedge test_clk or negedge rst_n) begin
        if (!rst_n) begin
            command    <= '0;
            count      <= '0;
            sel_bridge <= 1'b1;
            sel_short  <= 1'b0;
            sel_drive  <= 1'b0;
            sel_outp   <= 1'b0;
            sel_outn   <= 1'b0;
        end else if (test_load) begin
            command    <= '0;
            count      <= '0;
            sel_bridge <= !(complete && (command[3:2] == MODE_SHORT || command[3:2] == MODE_DRIVE));
            sel_short  <= complete && command[3:2] == MODE_SHORT;
            sel_drive  <= complete && command[3:2] == MODE_DRIVE;
            sel_outp   <= complete && command[1:0] == MUX_OUTP;
            sel_outn   <= complete && command[1:0] == MUX_OUTN;
        end else begin
            command <= {command[6:0], test_data};
            if (count != 4'd9)
                count <= count + 4'd1;
        end
    end

endmodule
