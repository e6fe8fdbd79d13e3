// Stand-in logic bench that does not compile
module logic_tb;
    initial begin
        $display("failures = 0")
    end
endmodule
