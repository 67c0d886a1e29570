`timescale 1ns / 1ps

module compare8_bench;
    reg [7:0] a;
    reg [7:0] b;
    wire gt;
    wire eq;
    wire lt;
    integer pair;
    integer mismatches;

    compare8 dut (.a(a), .b(b), .gt(gt), .eq(eq), .lt(lt));

    // Each pair waits 10 us, longer than the ripple's specify delays add up to.
    initial begin
        mismatches = 0;
        for (pair = 0; pair < 65536; pair = pair + 1) begin
            a = pair[7:0];
            b = pair[15:8];
            #10000;
            if (gt !== (a > b) || eq !== (a == b) || lt !== (a < b)) begin
                if (mismatches < 5)
                    $display("mismatch a=%0d b=%0d gt=%b eq=%b lt=%b", a, b, gt, eq, lt);
                mismatches = mismatches + 1;
            end
        end
        $display("pairs %0d mismatches %0d", pair, mismatches);
        $finish;
    end
endmodule
