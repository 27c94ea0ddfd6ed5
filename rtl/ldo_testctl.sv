module ldo_testctl (
    input  logic rst_n,
    input  logic tm_clk,
    input  logic tm_din,
    input  logic tm_csn,
    output logic en_fb,
    output logic en_pg,
    output logic en_sense,
    output logic pass_off
);

    localparam logic [11:0] KEY = 12'hA5C;
    localparam logic [4:0] FRAME_BITS = 5'd16;
    localparam logic [4:0] COUNT_LIMIT = 5'd17;

    logic open_mark;
    logic close_mark;
    logic in_frame;
    logic frame_mark;
    logic frame_seen;
    logic frame_start;
    logic [15:0] frame;
    logic [4:0] count;
    logic frame_valid;
    logic [3:0] mode_field;
    logic [3:0] enables_next;

    // tm_csn drives clock pins only. Its falling and rising edges toggle open_mark and close_mark,
    // which differ while a frame is open, so tm_clk never samples tm_csn itself.
    always_ff @(negedge tm_csn or negedge rst_n) begin
        if (!rst_n)
            open_mark <= 1'b0;
        else
            open_mark <= !close_mark;
    end

    assign in_frame = open_mark != close_mark;

    // A rise of tm_csn sets frame_mark apart from frame_seen, and the first tm_clk edge of the
    // next frame brings them level again, so the bit count restarts even after a frame with no
    // clock at all.
    assign frame_start = frame_mark != frame_seen;

    // shift and count
    always_ff @(posedge tm_clk or negedge rst_n) begin
        if (!rst_n) begin
            frame <= '0;
            count <= '0;
            frame_seen <= 1'b0;
        end else if (in_frame) begin
            frame <= {frame[14:0], tm_din};
            frame_seen <= frame_mark;
            if (frame_start)
                count <= 5'd1;
            else if (count != COUNT_LIMIT)
                count <= count + 5'd1;
        end
    end

    // frame check and mode decode
    assign frame_valid = !frame_start && count == FRAME_BITS && frame[15:4] == KEY;
    assign mode_field = frame[3:0];

    always_comb begin
        enables_next = 4'b0000;
        if (frame_valid) begin
            case (mode_field)
                4'b0001: enables_next = 4'b0001;
                4'b0010: enables_next = 4'b0010;
                4'b0011: enables_next = 4'b0100;
                4'b0100: enables_next = 4'b1000;
                default: enables_next = 4'b0000;
            endcase
        end
    end

    // The enables are the mode register itself, loaded as one-hot from the decoder above, so the
    // level shifters see flip-flop outputs with no decode glitch.
    always_ff @(posedge tm_csn or negedge rst_n) begin
        if (!rst_n) begin
            close_mark <= 1'b0;
            frame_mark <= 1'b1;
            {pass_off, en_sense, en_pg, en_fb} <= 4'b0000;
        end else begin
            close_mark <= open_mark;
            frame_mark <= !frame_seen;
            {pass_off, en_sense, en_pg, en_fb} <= enables_next;
        end
    end

endmodule
