// Self-checking bench of fg_testctl against a reference model of the command protocol

`timescale 1ns / 1ps

module fg_testctl_tb;

    localparam real HALF_PERIOD = 50.0;

    logic test_clk = 1'b0;
    logic test_data = 1'b0;
    logic test_load = 1'b0;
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

    // reference model
    // The model keeps every bit since the last apply or reset in a wide history and an
    // unbounded count, and decodes the command from the tester's view.
    logic [63:0] history;
    integer      received;
    logic [4:0]  expected;  // {bridge, short, drive, outp, outn}

    function automatic logic [4:0] decode(input logic [7:0] command, input bit valid);
        logic [2:0] mode;
        logic [1:0] mux;
        if (!valid || command[7:4] != 4'b1010)
            return 5'b10000;
        case (command[3:2])
            2'b01: mode = 3'b010;
            2'b10: mode = 3'b001;
            default: mode = 3'b100;
        endcase
        case (command[1:0])
            2'b01: mux = 2'b10;
            2'b10: mux = 2'b01;
            default: mux = 2'b00;
        endcase
        return {mode, mux};
    endfunction

    task automatic model_reset;
        history = '0;
        received = 0;
        expected = 5'b10000;
    endtask

    task automatic model_edge(input logic load, input logic data);
        if (load) begin
            expected = decode(history[7:0], received == 8);
            history = '0;
            received = 0;
        end else begin
            history = {history[62:0], data};
            received = received + 1;
        end
    endtask

    // checking
    integer failures = 0;
    integer checks = 0;
    integer commands = 0;
    string  step = "start";

    task automatic check;
        logic [4:0] seen;
        seen = {sel_bridge, sel_short, sel_drive, sel_outp, sel_outn};
        checks = checks + 1;
        if (seen !== expected) begin
            failures = failures + 1;
            if (failures <= 20)
                $display("mismatch at %0t in %s: outputs %b, expected %b", $realtime, step, seen, expected);
        end
    endtask

    // tester actions
    // Every clock is one full period, and the outputs are compared at its falling edge.
    // skew 0 changes test_data and test_load in the same time step as the rising edge,
    // through a nonblocking assignment; skew > 0 changes them that many ns after it.
    task automatic clock(input logic load, input logic data,
                         input logic next_load = 1'b0, input logic next_data = 1'b0,
                         input real skew = -1.0);
        test_load = load;
        test_data = data;
        #(HALF_PERIOD);
        test_clk = 1'b1;
        model_edge(load, data);
        if (skew == 0.0) begin
            test_load <= next_load;
            test_data <= next_data;
        end else if (skew > 0.0) begin
            #(skew);
            test_load = next_load;
            test_data = next_data;
            #(HALF_PERIOD - skew);
        end
        if (skew <= 0.0)
            #(HALF_PERIOD);
        test_clk = 1'b0;
        check();
    endtask

    task automatic shift(input logic [31:0] bits, input integer count);
        for (int i = count - 1; i >= 0; i--)
            clock(1'b0, bits[i]);
    endtask

    task automatic load;
        clock(1'b1, 1'b0);
        commands = commands + 1;
    endtask

    task automatic send(input logic [7:0] command);
        shift(command, 8);
        load();
    endtask

    // Reset is asserted a quarter period after the falling edge, away from both clock edges.
    task automatic reset_pulse;
        #(HALF_PERIOD / 2);
        rst_n = 1'b0;
        model_reset();
        #1;
        check();
        #(HALF_PERIOD / 2);
        rst_n = 1'b1;
        #(HALF_PERIOD / 2 - 1);
    endtask

    // Sends a command with each bit changing in the same step as the edge that samples
    // the one before it, so a flop that takes the new value shifts a different word.
    task automatic send_racing(input logic [7:0] command, input real skew);
        test_data = command[7];
        for (int i = 7; i >= 0; i--)
            clock(1'b0, command[i], i == 0, i == 0 ? 1'b0 : command[i - 1], skew);
        clock(1'b1, 1'b0, 1'b0, ~command[0], skew);
        commands = commands + 1;
    endtask

    integer seed = 7;

    function automatic logic [31:0] random;
        return $random(seed);
    endfunction

    logic [7:0] command;
    integer length;

    // A stuck bench stops here without printing failures, so its run fails.
    initial begin
        #10ms;
        $fatal(1, "bench did not finish within 10 ms of simulated time");
    end

    initial begin
        $timeformat(-9, 2, " ns", 0);

        // Reset is asserted after time zero, so the DUT is already waiting for the edge.
        #1;
        rst_n = 1'b0;
        model_reset();
        #(HALF_PERIOD);
        check();
        rst_n = 1'b1;

        // every legal command
        step = "legal commands";
        for (int code = 0; code < 16; code++) begin
            send({4'b1010, code[3:0]});
            send(8'b1010_0000);
        end
        for (int code = 0; code < 16; code++)
            send({4'b1010, code[3:0]});

        // bit counts other than 8
        step = "short and long commands";
        for (int count = 0; count <= 12; count++) begin
            send(8'b1010_1001);
            shift(32'hAAAA_AAAA, count);
            load();
        end
        for (int count = 16; count <= 32; count += 8) begin
            send(8'b1010_0101);
            shift(32'hAAAA_AAA6, count);
            load();
        end
        send(8'b1010_0110);
        shift({8'b1010_0110, 1'b1}, 9);
        load();
        send(8'b1010_0110);
        shift(7'b010_0110, 7);
        load();
        send(8'b1010_1010);
        shift(9'b0_1010_0110, 9);
        load();

        // wrong key, one bit at a time
        step = "wrong key";
        for (int bit_index = 4; bit_index < 8; bit_index++) begin
            send(8'b1010_0101);
            command = 8'b1010_0101;
            command[bit_index] = ~command[bit_index];
            send(command);
            send(8'b1010_1010);
            command = 8'b1010_1010;
            command[bit_index] = ~command[bit_index];
            send(command);
        end
        send(8'b1010_0101);
        send(8'b0000_0101);
        send(8'b1010_0101);
        send(8'b1111_0101);

        // stale bits after a cut command
        step = "stale bits";
        send(8'b1010_1010);
        shift(4'b1010, 4);
        load();
        send(8'b1010_0101);
        shift(4'b1010, 4);
        load();
        shift(4'b0110, 4);
        load();
        shift(4'b1010, 4);
        reset_pulse();
        shift(4'b1001, 4);
        load();

        // test_load held or pulsed twice
        step = "load held";
        send(8'b1010_1001);
        load();
        send(8'b1010_0110);
        load();
        load();
        load();
        shift(8'b1010_1001, 8);
        test_load = 1'b1;
        for (int i = 0; i < 4; i++)
            clock(1'b1, 1'b1);
        send(8'b1010_1010);
        shift(8'b1010_0101, 8);
        clock(1'b1, 1'b0);
        clock(1'b0, 1'b1);
        clock(1'b1, 1'b0);

        // reset in the middle of a command
        step = "reset mid-command";
        send(8'b1010_1001);
        shift(8'b1010_0110, 3);
        reset_pulse();
        shift(8'b1010_0110, 8);
        load();
        send(8'b1010_1001);
        shift(8'b1010_0110, 8);
        reset_pulse();
        load();
        send(8'b1010_0110);
        reset_pulse();
        reset_pulse();
        send(8'b1010_0101);
        shift(8'b1010_0110, 5);
        reset_pulse();
        shift(8'b1010_0110, 3);
        load();

        // data changing with the clock
        step = "data at the edge";
        for (int code = 0; code < 16; code++) begin
            send_racing({4'b1010, code[3:0]}, 0.0);
            send_racing({4'b1010, 4'(15 - code)}, 0.1);
        end
        send_racing(8'b0101_1001, 0.0);
        send_racing(8'b1010_0110, 1.0);

        // random sequences
        step = "random";
        for (int trial = 0; trial < 2000; trial++) begin
            if (random() % 4 == 0)
                command = random();
            else
                command = {4'b1010, 4'(random())};
            case (random() % 8)
                0: length = random() % 12;
                1: length = 7 + random() % 3;
                default: length = 8;
            endcase
            shift({24'(random()), command}, length);
            case (random() % 16)
                0: reset_pulse();
                1: begin load(); load(); end
                2: send_racing(command, 0.05 * (random() % 4));
                default: load();
            endcase
        end

        $display("commands = %0d", commands);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
