// Reset test of the March C- controller
`timescale 1ns/1ps

module reset_tb;

    localparam real PERIOD_NS = 50.0;
    localparam int  RUN_LIMIT = 400;
    localparam int  CYCLE_BUDGET = 2000;
    localparam int  SHOWN = 8;

    real vdd = 1.2;
    real vss = 0.0;

    logic clk = 1'b0;
    logic rst_n;
    logic start = 1'b0;
    logic mode = 1'b0;

    wire        done, pass;
    wire [7:0]  fail_count;
    wire        CE, WE, TM_NOASSIST;
    wire [3:0]  A;
    wire [15:0] DIN, DOUT;

    always #(PERIOD_NS / 2) clk = ~clk;

    march_bist bist (
        .clk(clk), .rst_n(rst_n), .start(start), .mode(mode),
        .done(done), .pass(pass), .fail_count(fail_count),
        .CE(CE), .WE(WE), .A(A), .DIN(DIN), .TM_NOASSIST(TM_NOASSIST), .DOUT(DOUT)
    );

    // Delay the macro's inputs past its 0.3 ns hold, as a placed controller would
    wire        ce_pin, we_pin, tm_pin;
    wire [3:0]  a_pin;
    wire [15:0] din_pin;
    assign #1 ce_pin  = CE;
    assign #1 we_pin  = WE;
    assign #1 tm_pin  = TM_NOASSIST;
    assign #1 a_pin   = A;
    assign #1 din_pin = DIN;

    // The model at its own parameters, because no timing or level bears on unknown outputs
    sram16x16 macro (
        .CLK(clk), .CE(ce_pin), .WE(we_pin), .A(a_pin), .DIN(din_pin), .DOUT(DOUT),
        .TM_NOASSIST(tm_pin), .VDD(vdd), .VSS(vss)
    );

    int cycles = 0;
    always @(posedge clk) cycles++;

    // Check every output for x and z
    bit armed = 1'b0;
    int checks = 0;
    int x_outputs = 0;

    task automatic check_output(input string name, input logic unknown, input string when);
        if (unknown) begin
            x_outputs++;
            if (x_outputs <= SHOWN) $display("reset_tb: %0s unknown at %.3f ns, %0s", name, $realtime, when);
        end
    endtask

    // Checks wait 1 ps so that every flop of one time step has been updated.
    task automatic check_all(input string when);
        checks++;
        check_output("done",        (^done)        === 1'bx, when);
        check_output("pass",        (^pass)        === 1'bx, when);
        check_output("fail_count",  (^fail_count)  === 1'bx, when);
        check_output("CE",          (^CE)          === 1'bx, when);
        check_output("WE",          (^WE)          === 1'bx, when);
        check_output("A",           (^A)           === 1'bx, when);
        check_output("DIN",         (^DIN)         === 1'bx, when);
        check_output("TM_NOASSIST", (^TM_NOASSIST) === 1'bx, when);
    endtask

    wire [32:0] outputs = {done, pass, fail_count, CE, WE, A, DIN, TM_NOASSIST};

    always @(negedge rst_n) begin
        armed = 1'b1;
        #0.001 check_all("reset asserted");
    end

    always @(posedge clk or negedge clk)
        if (armed) #0.001 check_all("clock edge");

    always @(outputs)
        if (armed) #0.001 check_all("output change");

    // Run March C- to done
    task automatic full_run(input bit noassist);
        int waited;
        @(posedge clk);
        #1;
        mode = noassist;
        start = 1'b1;
        @(posedge clk);
        #1;
        start = 1'b0;
        waited = 0;
        while (done !== 1'b1 && waited < RUN_LIMIT) begin
            @(posedge clk);
            #1;
            waited++;
        end
        if (done !== 1'b1) begin
            $display("reset_tb: the run with %0s gave no done within %0d cycles", noassist ? "TM_NOASSIST" : "assist",
                     RUN_LIMIT);
            $finish(0);
        end
        $display("reset_tb: run with %0s done after %0d cycles, fail_count %0d, pass %b",
                 noassist ? "TM_NOASSIST" : "assist", waited + 1, fail_count, pass);
    endtask

    initial begin
        // Assert reset at time 0 through the scheduler, so that the flops see the edge
        rst_n <= 1'b0;
        repeat (3) @(posedge clk);
        #(PERIOD_NS / 4) rst_n = 1'b1;
        $display("reset_tb: reset released at %.1f ns", $realtime);

        // Interrupt a run between clock edges
        @(posedge clk);
        #1;
        start = 1'b1;
        @(posedge clk);
        #1;
        start = 1'b0;
        repeat (150) @(posedge clk);
        #(PERIOD_NS * 0.3) rst_n = 1'b0;
        $display("reset_tb: reset asserted at %.1f ns in the middle of a run", $realtime);
        repeat (2) @(posedge clk);
        #(PERIOD_NS / 4) rst_n = 1'b1;

        full_run(1'b0);
        full_run(1'b1);

        $display("reset_tb: %0d checks from the first assertion", checks);
        $display("x_outputs = %0d", x_outputs);
        $display("reset_tb: finished in %0d cycles", cycles);
        $finish(0);
    end

    // End the test at a fixed cycle budget
    initial begin
        repeat (CYCLE_BUDGET) @(posedge clk);
        $display("reset_tb: cycle budget of %0d spent before the last run", CYCLE_BUDGET);
        $finish(0);
    end

endmodule
