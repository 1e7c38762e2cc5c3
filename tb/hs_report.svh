// Pass and fail counts of a self-checking testbench, and the task that keeps them.
int passed = 0;
int failed = 0;

task automatic report(input string name, input bit ok, input string detail = "");
    if (ok) begin
        passed++;
        $display("pass: %s %s", name, detail);
    end else begin
        failed++;
        $display("FAIL: %s %s", name, detail);
    end
endtask
