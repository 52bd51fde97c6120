// SABLE demonstration block

module sable_demo (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [7:0] din,
    output wire [7:0] dout,
    output wire       flag
);
    reg  [7:0] lfsr;
    reg  [7:0] acc;
    reg        flag_q;
    wire       nand_y;
    wire       nand_x2_y;
    wire       nand_x4_y;
    wire       nor_y;
    wire       aoi_y;
    wire       inv_y;
    wire       hi;
    wire       lo;
    wire       spare_y;
    wire       spare_hi;

    // spare gates on live nets
    (* keep *) sable_nand3_x1 u_nand3 (.A(acc[0]), .B(lfsr[3]), .C(din[5]), .Y(nand_y));
    (* keep *) sable_inv_x2   u_inv   (.A(nand_y), .Y(inv_y));
    (* keep *) sable_nand3_x2 u_nand3_x2 (.A(acc[1]), .B(lfsr[4]), .C(din[6]), .Y(nand_x2_y));
    (* keep *) sable_nand3_x4 u_nand3_x4 (.A(acc[2]), .B(lfsr[5]), .C(din[7]), .Y(nand_x4_y));
    (* keep *) sable_nor2_x1  u_nor2  (.A(acc[3]), .B(lfsr[7]), .Y(nor_y));
    (* keep *) sable_aoi21_x1 u_aoi21 (.A1(acc[4]), .A2(lfsr[0]), .B1(din[1]), .Y(aoi_y));

    // tie cells feeding live inputs
    (* keep *) sable_tiehi u_tiehi (.HI(hi));
    (* keep *) sable_tielo u_tielo (.LO(lo));

    // decap among the logic
    (* keep *) sable_decap_x4 u_decap0 ();
    (* keep *) sable_decap_x4 u_decap1 ();

    // antenna diode on an input of the logic
    (* keep *) sable_antdiode u_antdiode (.DIODE(din[2]));

    // default spare macro with one inverter driven by the logic
    // r01_c007_Y is !lfsr[6], and r01_c000_Y reads 1 because the inputs of its nand3 are tied low.
    (* keep *) sable_demo_spare u_spare (.r01_c007_A(lfsr[6]), .r01_c007_Y(spare_y), .r01_c000_Y(spare_hi));

    // step the lfsr while enabled, and accumulate the input with it
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr   <= 8'h01;
            acc    <= 8'h00;
            flag_q <= 1'b0;
        end else begin
            if (hi & spare_hi & din[0])
                lfsr <= {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
            acc    <= acc + (din ^ lfsr) + {7'b0, lo};
            flag_q <= inv_y ^ acc[7] ^ spare_y ^ nand_x2_y ^ nand_x4_y ^ nor_y ^ aoi_y;
        end
    end

    assign dout = acc ^ {lfsr[3:0], lfsr[7:4]};
    assign flag = flag_q;
endmodule
