// ============================================================================
// readout_slice.v  counter slice driving 3.3 V outputs through level shifters
// ============================================================================
module readout_slice (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       enable,
    output wire [3:0] code_hv,
    output wire       sample_hv_n,
    output wire       reset_hv_n,
    output wire [1:0] select_hv_n,
    output wire       carry
);

    // counter
    reg [7:0] count;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            count <= 8'd0;
        else if (enable)
            count <= count + 8'd1;

    // registered strobes and selects
    reg [3:0] code;
    reg       sample_n;
    reg       reset_n;
    reg [1:0] select_n;
    reg       carry_q;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code     <= 4'd0;
            sample_n <= 1'b1;
            reset_n  <= 1'b1;
            select_n <= 2'b11;
            carry_q  <= 1'b0;
        end else begin
            code     <= count[7:4];
            sample_n <= ~(enable & (count[3:0] == 4'hf));
            reset_n  <= ~(enable & (count == 8'd0));
            select_n <= count[7] ? 2'b01 : 2'b10;
            carry_q  <= enable & (&count);
        end

    assign carry = carry_q;

    // level-up shifters to the 3.3 V front-end
    pos_lsup_xc_1 u_code0 (.A(code[0]), .X(code_hv[0]));
    pos_lsup_xc_1 u_code1 (.A(code[1]), .X(code_hv[1]));
    pos_lsup_xc_1 u_code2 (.A(code[2]), .X(code_hv[2]));
    pos_lsup_xc_1 u_code3 (.A(code[3]), .X(code_hv[3]));

    // strobes that must stay idle while VDD is off
    pos_lsup_pu_1 u_sample (.A(sample_n), .X(sample_hv_n));
    pos_lsup_pu_1 u_reset  (.A(reset_n),  .X(reset_hv_n));
    pos_lsup_pu_2 u_select0 (.A(select_n[0]), .X(select_hv_n[0]));
    pos_lsup_pu_2 u_select1 (.A(select_n[1]), .X(select_hv_n[1]));

endmodule
