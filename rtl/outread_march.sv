`timescale 1ns / 1ps

module outread_march (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    output logic        ce,
    output logic        we,
    output logic [3:0]  a,
    output logic [15:0] d,
    input  logic [15:0] q,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic [3:0]  fail_addr,
    output logic [3:0]  fail_bit
);

    // elements: w0; up r0,w1; up r1,w0; down r0,w1; down r1,w0; r0
    localparam logic [2:0] LAST_ELEMENT = 3'd5;
    localparam logic [15:0] BACKGROUND = 16'h5555;

    logic       start_seen;
    logic       running;
    logic [2:0] element;
    logic [3:0] address;
    logic       write_phase;

    logic        read_valid;
    logic [15:0] read_word;
    logic [3:0]  read_address;

    logic        check_valid;
    logic [15:0] check_word;
    logic [3:0]  check_address;
    logic [15:0] q_sampled;

    logic        down;
    logic        single_op;
    logic        read_value;
    logic        write_value;
    logic        writing;
    logic        last_address;
    logic        last_op;
    logic        launch;
    logic [2:0]  next_element;
    logic [15:0] mismatch;
    logic [3:0]  lowest_bit;

    function automatic logic counts_down(input logic [2:0] index);
        counts_down = (index == 3'd3) || (index == 3'd4);
    endfunction

    // element decode
    assign down        = counts_down(element);
    assign single_op   = (element == 3'd0) || (element == LAST_ELEMENT);
    assign read_value  = (element == 3'd2) || (element == 3'd4);
    assign write_value = (element == 3'd1) || (element == 3'd3);
    assign writing     = (element == 3'd0) || write_phase;

    assign last_address = down ? (address == 4'd0) : (address == 4'd15);
    assign last_op      = last_address && (single_op || write_phase);
    assign next_element = element + 3'd1;

    // A run starts at an edge that sees start high after it was low, with no run under way, so
    // start may be a one-clock pulse or a level. The status outputs hold until the next run.
    assign launch = start && !start_seen && !busy;

    // The word for a stored 0 at address A is 5555 hex, inverted where A[0] is 1, so consecutive
    // reads expect opposite data (a row whose read leaves RBL held cannot pass) and neighbouring
    // bits always differ (a bridge between two outputs cannot pass).
    assign ce = running;
    assign we = running && writing;
    assign a  = address;
    assign d  = running ? BACKGROUND ^ {16{address[0] ^ write_value}} : 16'd0;

    // first failing bit, lowest index wins
    // An unknown bit takes the else branch in simulation, so an X on Q is a failure.
    assign mismatch = q_sampled ^ check_word;

    always_comb begin
        lowest_bit = 4'd0;
        for (int bit_index = 15; bit_index >= 0; bit_index--) begin
            if (!mismatch[bit_index]) begin
            end else begin
                lowest_bit = 4'(bit_index);
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_seen <= 1'b0;
        end else begin
            start_seen <= start;
        end
    end

    // sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running     <= 1'b0;
            element     <= 3'd0;
            address     <= 4'd0;
            write_phase <= 1'b0;
        end else if (launch) begin
            running     <= 1'b1;
            element     <= 3'd0;
            address     <= 4'd0;
            write_phase <= 1'b0;
        end else if (running) begin
            if (last_op) begin
                if (element == LAST_ELEMENT) begin
                    running <= 1'b0;
                end else begin
                    element <= next_element;
                    address <= counts_down(next_element) ? 4'd15 : 4'd0;
                end
                write_phase <= 1'b0;
            end else if (single_op || write_phase) begin
                address     <= down ? address - 4'd1 : address + 4'd1;
                write_phase <= 1'b0;
            end else begin
                write_phase <= 1'b1;
            end
        end
    end

    // Q of a read is captured one clock after the macro samples the read and compared in the
    // cycle after that, so Q may take the whole cycle less a flip-flop's setup.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_valid    <= 1'b0;
            read_word     <= 16'd0;
            read_address  <= 4'd0;
            check_valid   <= 1'b0;
            check_word    <= 16'd0;
            check_address <= 4'd0;
            q_sampled     <= 16'd0;
        end else begin
            read_valid    <= running && !writing;
            read_word     <= BACKGROUND ^ {16{address[0] ^ read_value}};
            read_address  <= address;
            check_valid   <= read_valid;
            check_word    <= read_word;
            check_address <= read_address;
            q_sampled     <= q;
        end
    end

    // status
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            done      <= 1'b0;
            fail      <= 1'b0;
            fail_addr <= 4'd0;
            fail_bit  <= 4'd0;
        end else if (launch) begin
            busy      <= 1'b1;
            done      <= 1'b0;
            fail      <= 1'b0;
            fail_addr <= 4'd0;
            fail_bit  <= 4'd0;
        end else begin
            if (check_valid && !fail) begin
                if (mismatch == 16'd0) begin
                end else begin
                    fail      <= 1'b1;
                    fail_addr <= check_address;
                    fail_bit  <= lowest_bit;
                end
            end
            if (busy && !running && !read_valid && check_valid) begin
                busy <= 1'b0;
                done <= 1'b1;
            end
        end
    end

endmodule
