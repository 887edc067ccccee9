// ==============================================================================
// check.svh  Pass and fail reporting shared by the logic benches
// ==============================================================================

int passes = 0;
int fails  = 0;

task automatic check(input string name, input bit condition, input string detail);
    if (condition) begin
        passes++;
        $display("PASS %s", name);
    end else begin
        fails++;
        $display("FAIL %s: %s", name, detail);
    end
endtask

task automatic finish_bench();
    $display("END passes=%0d fails=%0d", passes, fails);
    $finish;
endtask
