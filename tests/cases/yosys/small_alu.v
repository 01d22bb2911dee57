module small_alu (
    input  wire       a,
    input  wire       b,
    input  wire       c,
    input  wire       d,
    input  wire [1:0] select,
    output reg        result,
    output wire       parity_n,
    output wire       aoi
);

    wire conjunction = a & b;
    wire disjunction = c | d;
    wire difference  = a ^ b;
    wire neither     = ~(a | c);

    always @(*) begin
        case (select)
            2'd0:    result = conjunction;
            2'd1:    result = disjunction;
            2'd2:    result = difference;
            default: result = neither;
        endcase
    end

    assign parity_n = ~(difference ^ c ^ d);
    assign aoi      = ~((a & b) | (c & d));

endmodule
