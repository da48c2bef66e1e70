`timescale 1ns / 1ps

module reset_tb;

    logic en;
    logic range;
    logic en_a;
    logic en_b;
    logic sel_half;
    logic sel_half_b;
    logic sel_quarter;
    logic sel_quarter_b;
    int unknowns = 0;
    int checks = 0;

    malsen_ctrl dut (.*);

    task automatic check(input string label, input logic [5:0] bits, input int width);
        string shown = "";
        checks++;
        for (int i = width - 1; i >= 0; i--) begin
            if ($isunknown(bits[i]))
                unknowns++;
            shown = {shown, $sformatf("%b", bits[i])};
        end
        $display("check %s %s", label, shown);
    endtask

    task automatic check_all(input string label);
        check(label, {en_a, en_b, sel_half, sel_half_b, sel_quarter, sel_quarter_b}, 6);
    endtask

    initial begin
        // with range not yet driven only the enables must be known
        en = 0;
        #10 check("reset_range_unset", {4'b0, en_a, en_b}, 2);

        range = 0;
        #10 check_all("reset_range_0");
        range = 1;
        #10 check_all("reset_range_1");
        range = 0;
        #10 check_all("reset_range_back_to_0");

        en = 1;
        #10 check_all("enabled_range_0");
        range = 1;
        #10 check_all("enabled_range_1");
        en = 0;
        #10 check_all("reset_again_range_1");

        $display("checks = %0d", checks);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
