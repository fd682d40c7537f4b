// CRC-16-CCITT, one word or half word a cycle
module crc16 (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        init,
    input  wire        valid,
    input  wire        half,
    input  wire [15:0] data,
    output reg  [15:0] crc
);

    // Fold count bits of word into state, most significant first
    function automatic [15:0] fold;
        input [15:0] state;
        input [15:0] word;
        input integer count;
        integer bit_index;
        reg feedback;
        begin
            fold = state;
            for (bit_index = 15; bit_index >= 16 - count; bit_index = bit_index - 1) begin
                feedback = fold[15] ^ word[bit_index];
                fold = {fold[14:0], 1'b0} ^ (feedback ? 16'h1021 : 16'h0000);
            end
        end
    endfunction

    wire        data_bit3;

    // Keep bit 3 of the data, masked while half is asserted, in a module of its own, so
    // that gdi_f1_1 has a !A & B candidate off the critical path. The mask leaves the CRC
    // unchanged, because the low byte reaches it only through next_word, which is not
    // selected while half is asserted.
    crc16_mask mask3 (
        .mask(half),
        .value(data[3]),
        .result(data_bit3)
    );

    wire [15:0] next_word = fold(crc, {data[15:4], data_bit3, data[2:0]}, 16);
    wire [15:0] next_byte = fold(crc, data, 8);
    wire [15:0] next_crc = half ? next_byte : next_word;
    wire        next_bit10;

    // Keep the half-word select of bit 10 in a module of its own. Flattened, synthesis folds
    // every select into the CRC logic and leaves no mux2 cell for tgmux2_1. Bit 10 is the
    // one with the most setup slack at ss, where the block has the least.
    crc16_mux2 select10 (
        .select(half),
        .low(next_word[10]),
        .high(next_byte[10]),
        .result(next_bit10)
    );

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            crc <= 16'hFFFF;
        else if (init)
            crc <= 16'hFFFF;
        else if (valid)
            crc <= {next_crc[15:11], next_bit10, next_crc[9:0]};
    end

endmodule

// Two-way select
(* keep_hierarchy *)
module crc16_mux2 (
    input  wire select,
    input  wire low,
    input  wire high,
    output wire result
);

    assign result = select ? high : low;

endmodule

// One bit, forced low by a mask
(* keep_hierarchy *)
module crc16_mask (
    input  wire mask,
    input  wire value,
    output wire result
);

    assign result = value & !mask;

endmodule
