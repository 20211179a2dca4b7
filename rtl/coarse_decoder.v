// Coarse decoder

module coarse_decoder (
    input  wire [3:0]  w,
    output reg  [11:6] d
);

    // Table III of the filter paper, D11 first
    always @* begin
        case (w)
            4'd0:    d = 6'b000001;
            4'd1:    d = 6'b000010;
            4'd2:    d = 6'b000011;
            4'd3:    d = 6'b000100;
            4'd4:    d = 6'b000111;
            4'd5:    d = 6'b001000;
            4'd6:    d = 6'b001111;
            4'd7:    d = 6'b010000;
            4'd8:    d = 6'b011111;
            4'd9:    d = 6'b100000;
            // Word 10 and the unused words 11 to 15 select every leg
            default: d = 6'b111111;
        endcase
    end

endmodule
