// March C- controller on the macro model
`timescale 1ns/1ps
`include "model_parameters.svh"

module march_tb;

    localparam real PERIOD_NS = 50.0;
    localparam int  REFERENCE_LENGTH = 320;
    localparam int  RUN_LIMIT = 400;
    localparam int  CYCLE_BUDGET = 16000;
    localparam int  SHOWN_MISMATCHES = 8;

    // Corner of this run, from the block simulations
    real vdd   = `SRAM_VDD;
    real vss   = 0.0;
    real alpha = `SRAM_ALPHA_MV * 1e-3;
    real peak  = `SRAM_READ_PEAK_RATIO * `SRAM_VDD;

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

    sram16x16 #(`SRAM_MODEL_PARAMETERS) macro (
        .CLK(clk), .CE(ce_pin), .WE(we_pin), .A(a_pin), .DIN(din_pin), .DOUT(DOUT),
        .TM_NOASSIST(tm_pin), .VDD(vdd), .VSS(vss)
    );

    int cycles = 0;
    always @(posedge clk) cycles++;

    int bench_failures = 0;
    int cases = 0;

    // Build the reference sequence
    bit          reference_write [REFERENCE_LENGTH];
    logic [3:0]  reference_address [REFERENCE_LENGTH];
    logic [15:0] reference_data [REFERENCE_LENGTH];
    int          reference_count = 0;

    function automatic logic [15:0] background(input bit checkerboard, input int address, input bit value);
        logic [15:0] zero;
        zero = checkerboard ? ((address % 2) ? 16'hAAAA : 16'h5555) : 16'h0000;
        return value ? ~zero : zero;
    endfunction

    task automatic add_element(input bit checkerboard, input bit descending, input string ops);
        int address;
        for (int step = 0; step < 16; step++) begin
            address = descending ? 15 - step : step;
            for (int i = 0; i < ops.len(); i += 2) begin
                reference_write[reference_count]   = (ops[i] == "w");
                reference_address[reference_count] = address;
                reference_data[reference_count]    = background(checkerboard, address, ops[i + 1] == "1");
                reference_count++;
            end
        end
    endtask

    initial begin
        for (int checkerboard = 0; checkerboard < 2; checkerboard++) begin
            add_element(checkerboard, 0, "w0");
            add_element(checkerboard, 0, "r0w1");
            add_element(checkerboard, 0, "r1w0");
            add_element(checkerboard, 1, "r0w1");
            add_element(checkerboard, 1, "r1w0");
            add_element(checkerboard, 0, "r0");
        end
    end

    // Check accesses and count failing reads
    bit          in_run = 1'b0;
    bit          run_mode = 1'b0;
    int          index = 0;
    int          mismatches = 0;
    int          shown = 0;
    bit          read_pending = 1'b0;
    logic [15:0] read_wanted;
    int          counted = 0;

    task automatic sequence_mismatch(input string what);
        mismatches++;
        if (shown < SHOWN_MISMATCHES) begin
            shown++;
            $display("march_tb: access %0d %s: took %s A %0d DIN %h TM_NOASSIST %b", index, what,
                     we_pin ? "write" : "read", a_pin, din_pin, tm_pin);
        end
    endtask

    // The controller drives the expected word on DIN during a read, so reads are checked on their
    // data too. Failing reads are counted against the reference, never against DIN.
    always @(posedge clk) begin
        if (read_pending && DOUT !== read_wanted) counted++;
        read_pending = in_run && ce_pin === 1'b1 && we_pin === 1'b0 && index < REFERENCE_LENGTH;
        if (read_pending) read_wanted = reference_data[index];

        if (ce_pin !== 1'b0) begin
            if (!in_run)
                sequence_mismatch("outside a run");
            else if (index >= REFERENCE_LENGTH)
                sequence_mismatch("past the end of the sequence");
            else if (we_pin !== reference_write[index] || a_pin !== reference_address[index]
                     || din_pin !== reference_data[index] || tm_pin !== run_mode)
                sequence_mismatch($sformatf("wanted %s A %0d DIN %h TM_NOASSIST %b",
                                            reference_write[index] ? "write" : "read",
                                            reference_address[index], reference_data[index], run_mode));
            index++;
        end
    end

    // Plant coupling faults on the model's storage
    bit         coupling = 1'b0;
    int         aggressor_word, aggressor_bit, victim_word, victim_bit;
    logic       trigger;
    int         effect;
    logic       aggressor_last;
    int         couplings;

    localparam int FORCE_ZERO = 0, FORCE_ONE = 1, INVERT = 2;

    task automatic couple(input logic now);
        if (aggressor_last === ~trigger && now === trigger) begin
            case (effect)
                FORCE_ZERO: macro.mem[victim_word][victim_bit] = 1'b0;
                FORCE_ONE:  macro.mem[victim_word][victim_bit] = 1'b1;
                default:    macro.mem[victim_word][victim_bit] = ~macro.mem[victim_word][victim_bit];
            endcase
            couplings++;
        end
        aggressor_last = now;
    endtask

    for (genvar word = 0; word < 16; word++) begin : watch
        always @(macro.mem[word])
            if (coupling && word == aggressor_word) couple(macro.mem[word][aggressor_bit]);
    end

    // Save the model's own cell levels as the healthy array
    real healthy_trip [256];
    real healthy_disturb [256];

    initial begin
        #1;
        for (int site = 0; site < 256; site++) begin
            healthy_trip[site]    = macro.trip_v[site];
            healthy_disturb[site] = macro.disturb_v[site];
        end
    end

    // Restore a healthy array in a fixed power-up state
    task automatic restore_array;
        coupling = 1'b0;
        for (int word = 0; word < 16; word++) begin
            macro.mem[word] = 16'hC3A5 ^ {4{word[3:0]}};
            for (int position = 0; position < 16; position++)
                macro.set_cell(word, position, healthy_trip[word * 16 + position],
                               healthy_disturb[word * 16 + position]);
        end
    endtask

    task automatic set_trip(input int word, input int position, input real trip);
        macro.set_cell(word, position, trip, healthy_disturb[word * 16 + position]);
    endtask

    task automatic set_disturb(input int word, input int position, input real disturb);
        macro.set_cell(word, position, healthy_trip[word * 16 + position], disturb);
    endtask

    task automatic plant_stuck(input int word, input int position, input logic value);
        set_trip(word, position, vdd + alpha + 0.5);
        macro.mem[word][position] = value;
    endtask

    task automatic plant_coupling(input int from_word, input int from_bit, input int to_word, input int to_bit,
                                  input logic rise, input int how);
        aggressor_word = from_word;
        aggressor_bit  = from_bit;
        victim_word    = to_word;
        victim_bit     = to_bit;
        trigger        = rise;
        effect         = how;
        aggressor_last = macro.mem[from_word][from_bit];
        couplings      = 0;
        coupling       = 1'b1;
    endtask

    // Run March C- once and judge the controller's verdict
    task automatic run_case(input string name, input bit noassist, input bit flagged, output logic [7:0] count);
        int waited;
        bit right;
        logic [7:0] held_count;
        logic held_pass;

        cases++;
        @(posedge clk);
        #1;
        index = 0;
        shown = 0;
        counted = 0;
        run_mode = noassist;
        in_run = 1'b1;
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
        in_run = 1'b0;
        count = fail_count;

        right = 1'b1;
        if (done !== 1'b1) begin
            right = 1'b0;
            $display("march_tb: case %s: no done within %0d cycles", name, RUN_LIMIT);
        end
        if (index != REFERENCE_LENGTH) begin
            mismatches += (index > REFERENCE_LENGTH) ? index - REFERENCE_LENGTH : REFERENCE_LENGTH - index;
            $display("march_tb: case %s: %0d accesses, the sequence has %0d", name, index, REFERENCE_LENGTH);
        end

        // Hold the verdict until the next start
        held_count = fail_count;
        held_pass = pass;
        repeat (4) begin
            @(posedge clk);
            #1;
            if (done !== 1'b1 || pass !== held_pass || fail_count !== held_count) begin
                right = 1'b0;
                $display("march_tb: case %s: the verdict changed after done", name);
            end
        end

        if ((^{pass, fail_count}) === 1'bx || pass !== (fail_count == 8'd0) || fail_count != counted)
            right = 1'b0;
        else if (flagged ? (pass !== 1'b0) : (pass !== 1'b1))
            right = 1'b0;
        if (!right) bench_failures++;

        $display("march_tb: case %0d %0s, %0s: fail_count %0d, pass %b, expected %0s and %0d failing reads, %0s",
                 cases, name, noassist ? "no assist" : "assist", fail_count, pass, flagged ? "flagged" : "passed", counted,
                 right ? "right" : "WRONG");
        restore_array();
    endtask

    task automatic run_coupling(input string name, input int from_word, input int from_bit, input int to_word,
                                input int to_bit, input logic rise, input int how);
        logic [7:0] count;
        plant_coupling(from_word, from_bit, to_word, to_bit, rise, how);
        run_case(name, 1'b0, 1'b1, count);
        if (couplings == 0) begin
            bench_failures++;
            $display("march_tb: case %s: the aggressor never made its transition", name);
        end
    endtask

    logic [7:0] fails_assist, fails_noassist, count;

    initial begin
        rst_n <= 1'b0;
        #(2 * PERIOD_NS + 10);
        rst_n = 1'b1;
        restore_array();
        $display("march_tb: VDD %.3f V, alpha %.1f mV, read peak %.3f V", vdd, alpha * 1e3, peak);

        // Healthy array
        run_case("healthy array", 1'b0, 1'b0, fails_assist);
        run_case("healthy array", 1'b1, 1'b0, fails_noassist);

        // Cell that writes only with assist
        set_trip(5, 9, vdd + alpha / 2);
        run_case("trip at VDD + alpha/2", 1'b1, 1'b1, count);
        set_trip(5, 9, vdd + alpha / 2);
        run_case("trip at VDD + alpha/2", 1'b0, 1'b0, count);

        // Trip levels on either side of the assist window
        set_trip(7, 0, vdd + alpha + 0.02);
        run_case("trip 20 mV above VDD + alpha", 1'b0, 1'b1, count);
        set_trip(7, 0, vdd - 0.02);
        run_case("trip 20 mV below VDD", 1'b1, 1'b0, count);

        // Cell disturbed by the read peak
        set_disturb(10, 3, peak - 0.01);
        run_case("disturb 10 mV below the read peak", 1'b0, 1'b1, count);
        set_disturb(10, 3, peak - 0.01);
        run_case("disturb 10 mV below the read peak", 1'b1, 1'b1, count);

        // With TM_NOASSIST the wordline stays at VDD after the peak, so a cell that must survive
        // sits above the higher of the two.
        set_disturb(11, 6, (peak > vdd ? peak : vdd) + 0.02);
        run_case("disturb 20 mV above the read level", 1'b0, 1'b0, count);
        set_disturb(11, 6, (peak > vdd ? peak : vdd) + 0.02);
        run_case("disturb 20 mV above the read level", 1'b1, 1'b0, count);

        // Stuck cells at the corners of the array
        plant_stuck(0, 0, 1'b0);
        run_case("stuck-at-0 at word 0 bit 0", 1'b0, 1'b1, count);
        plant_stuck(0, 0, 1'b0);
        run_case("stuck-at-0 at word 0 bit 0", 1'b1, 1'b1, count);
        plant_stuck(15, 14, 1'b1);
        run_case("stuck-at-1 at word 15 bit 14", 1'b0, 1'b1, count);
        plant_stuck(15, 14, 1'b1);
        run_case("stuck-at-1 at word 15 bit 14", 1'b1, 1'b1, count);

        // Coupling with the aggressor below the victim
        run_coupling("rise of word 2 bit 5 inverts word 9 bit 5", 2, 5, 9, 5, 1'b1, INVERT);
        run_coupling("fall of word 2 bit 5 inverts word 9 bit 5", 2, 5, 9, 5, 1'b0, INVERT);
        run_coupling("rise of word 3 bit 12 sets word 4 bit 1", 3, 12, 4, 1, 1'b1, FORCE_ONE);
        run_coupling("rise of word 3 bit 12 clears word 4 bit 1", 3, 12, 4, 1, 1'b1, FORCE_ZERO);
        run_coupling("fall of word 3 bit 12 sets word 4 bit 1", 3, 12, 4, 1, 1'b0, FORCE_ONE);
        run_coupling("fall of word 3 bit 12 clears word 4 bit 1", 3, 12, 4, 1, 1'b0, FORCE_ZERO);

        // Coupling with the aggressor above the victim
        run_coupling("rise of word 13 bit 11 inverts word 6 bit 2", 13, 11, 6, 2, 1'b1, INVERT);
        run_coupling("fall of word 13 bit 11 inverts word 6 bit 2", 13, 11, 6, 2, 1'b0, INVERT);
        run_coupling("rise of word 8 bit 0 sets word 7 bit 0", 8, 0, 7, 0, 1'b1, FORCE_ONE);
        run_coupling("rise of word 8 bit 0 clears word 7 bit 0", 8, 0, 7, 0, 1'b1, FORCE_ZERO);
        run_coupling("fall of word 8 bit 0 sets word 7 bit 0", 8, 0, 7, 0, 1'b0, FORCE_ONE);
        run_coupling("fall of word 8 bit 0 clears word 7 bit 0", 8, 0, 7, 0, 1'b0, FORCE_ZERO);

        // Start pulsed again in the middle of a run is ignored
        fork
            run_case("start repeated during the run", 1'b0, 1'b0, count);
            begin
                repeat (100) @(posedge clk);
                #1 start = 1'b1;
                @(posedge clk);
                #1 start = 1'b0;
            end
        join

        bench_failures += mismatches;
        $display("march_tb: %0d sequence mismatches", mismatches);
        $display("fails_assist = %0d", fails_assist);
        $display("fails_noassist = %0d", fails_noassist);
        $display("bench_failures = %0d", bench_failures);
        $display("march_tb: finished %0d cases in %0d cycles", cases, cycles);
        $finish(0);
    end

    // End the bench at a fixed cycle budget
    initial begin
        repeat (CYCLE_BUDGET) @(posedge clk);
        $display("march_tb: cycle budget of %0d spent before the last case", CYCLE_BUDGET);
        $finish(0);
    end

endmodule
