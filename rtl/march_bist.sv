// March C- self-test controller
`timescale 1ns/1ps

module march_bist (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        mode,
    output logic        done,
    output logic        pass,
    output logic [7:0]  fail_count,
    output logic        CE,
    output logic        WE,
    output logic [3:0]  A,
    output logic [15:0] DIN,
    output logic        TM_NOASSIST,
    input  logic [15:0] DOUT
);

    localparam logic [1:0] IDLE = 2'd0, RUN = 2'd1, FLUSH = 2'd2, FINISHED = 2'd3;

    logic [1:0]  state;
    logic        checkerboard;
    logic [2:0]  element;
    logic [3:0]  step;
    logic        second;
    logic        compare;
    logic [15:0] expected;

    // Decode the element: w0, up r0w1, up r1w0, down r0w1, down r1w0, r0
    wire        single    = (element == 3'd0) || (element == 3'd5);
    wire        down      = (element == 3'd3) || (element == 3'd4);
    wire        read_one  = (element == 3'd2) || (element == 3'd4);
    wire        write_one = (element == 3'd1) || (element == 3'd3);
    wire        is_read   = (element != 3'd0) && !second;
    wire [3:0]  address   = down ? ~step : step;
    wire [15:0] zero_word = checkerboard ? (address[0] ? 16'hAAAA : 16'h5555) : 16'h0000;
    wire [15:0] data_word = (is_read ? read_one : write_one) ? ~zero_word : zero_word;
    wire        last_op   = checkerboard && (element == 3'd5) && (step == 4'd15);

    // Count failing reads
    wire        failing   = compare && (DOUT != expected);

    // An unknown DOUT bit leaves the select unknown, so fail_count turns unknown in simulation
    // instead of passing the read.
    wire [7:0]  fail_next = (failing && fail_count != 8'hFF) ? fail_count + 8'd1 : fail_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            checkerboard <= 1'b0;
            element      <= 3'd0;
            step         <= 4'd0;
            second       <= 1'b0;
            compare      <= 1'b0;
            expected     <= 16'h0000;
            done         <= 1'b0;
            pass         <= 1'b0;
            fail_count   <= 8'd0;
            CE           <= 1'b0;
            WE           <= 1'b0;
            A            <= 4'd0;
            DIN          <= 16'h0000;
            TM_NOASSIST  <= 1'b0;
        end else begin
            // Track the read the macro takes at this edge
            compare  <= CE && !WE;
            expected <= DIN;

            case (state)
                IDLE, FINISHED: begin
                    CE <= 1'b0;
                    if (start) begin
                        state        <= RUN;
                        checkerboard <= 1'b0;
                        element      <= 3'd0;
                        step         <= 4'd0;
                        second       <= 1'b0;
                        done         <= 1'b0;
                        pass         <= 1'b0;
                        fail_count   <= 8'd0;
                        TM_NOASSIST  <= mode;
                    end
                end

                RUN: begin
                    // Issue the next access. A read drives its expected word on DIN, which the
                    // macro ignores and the compare takes at the next edge.
                    CE         <= 1'b1;
                    WE         <= !is_read;
                    A          <= address;
                    DIN        <= data_word;
                    fail_count <= fail_next;

                    if (single || second) begin
                        second <= 1'b0;
                        step   <= step + 4'd1;
                        if (step == 4'd15) begin
                            element <= (element == 3'd5) ? 3'd0 : element + 3'd1;
                            if (element == 3'd5) checkerboard <= 1'b1;
                        end
                    end else begin
                        second <= 1'b1;
                    end
                    if (last_op) state <= FLUSH;
                end

                FLUSH: begin
                    // Wait for the last read to be taken, then judge
                    CE         <= 1'b0;
                    fail_count <= fail_next;
                    if (!CE) begin
                        state <= FINISHED;
                        done  <= 1'b1;
                        pass  <= (fail_next == 8'd0);
                    end
                end
            endcase
        end
    end

endmodule
