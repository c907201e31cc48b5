// Reset test of fg_testctl: counts X or Z outputs after each reset

`timescale 1ns / 1ps

module fg_testctl_reset_tb;

    logic test_clk;
    logic test_data;
    logic test_load;
    logic rst_n;
    logic sel_bridge, sel_short, sel_drive, sel_outp, sel_outn;

    fg_testctl dut (
        .test_clk(test_clk),
        .test_data(test_data),
        .test_load(test_load),
        .rst_n(rst_n),
        .sel_bridge(sel_bridge),
        .sel_short(sel_short),
        .sel_drive(sel_drive),
        .sel_outp(sel_outp),
        .sel_outn(sel_outn)
    );

    integer unknowns = 0;
    integer checks = 0;

    task automatic count_unknowns(input string when);
        logic [4:0] outputs;
        outputs = {sel_bridge, sel_short, sel_drive, sel_outp, sel_outn};
        checks = checks + 1;
        for (int i = 0; i < 5; i++)
            if ($isunknown(outputs[i])) begin
                unknowns = unknowns + 1;
                $display("unknown output %0d (%b) %s", 4 - i, outputs, when);
            end
    endtask

    task automatic clock(input logic load, input logic data);
        test_load = load;
        test_data = data;
        #50 test_clk = 1'b1;
        #50 test_clk = 1'b0;
    endtask

    task automatic send(input logic [7:0] command);
        for (int i = 7; i >= 0; i--)
            clock(1'b0, command[i]);
        clock(1'b1, 1'b0);
        count_unknowns($sformatf("after applying %b", command));
    endtask

    initial begin
        #1ms;
        $fatal(1, "reset test did not finish within 1 ms of simulated time");
    end

    initial begin
        // from power-up, every input unknown
        #10 rst_n = 1'b0;
        #1 count_unknowns("after reset from an unknown start");

        // clocks with unknown data while reset is held
        for (int i = 0; i < 3; i++) begin
            #50 test_clk = 1'b1;
            #50 test_clk = 1'b0;
        end
        count_unknowns("with reset held and unknown data");
        test_data = 1'b0;
        test_load = 1'b0;
        #25 rst_n = 1'b1;
        #1 count_unknowns("after reset release");

        // in drive mode with outp, then mid-command
        send(8'b1010_1001);
        clock(1'b0, 1'b1);
        clock(1'b0, 1'b0);
        #25 rst_n = 1'b0;
        #1 count_unknowns("after reset in drive mode, mid-command");
        #24 rst_n = 1'b1;

        // with unknown data and load on the last edges before reset
        send(8'b1010_0110);
        test_data = 1'bx;
        test_load = 1'bx;
        #50 test_clk = 1'b1;
        #50 test_clk = 1'b0;
        #25 rst_n = 1'b0;
        #1 count_unknowns("after reset following unknown inputs");
        test_data = 1'b0;
        test_load = 1'b0;
        #24 rst_n = 1'b1;

        // held across a rising edge
        send(8'b1010_0101);
        #25 rst_n = 1'b0;
        #50 test_clk = 1'b1;
        #1 count_unknowns("with reset across a rising edge");
        #49 test_clk = 1'b0;
        rst_n = 1'b1;
        #1 count_unknowns("after the last release");

        $display("checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
