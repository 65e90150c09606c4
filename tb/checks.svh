// Included inside the testbench module, so each bench has its own counters.
int failures = 0;
int cases = 0;

task automatic check(input string what, input logic [31:0] got, input logic [31:0] want);
    cases++;
    if (got !== want) begin
        failures++;
        $display("FAIL %s: got %h, want %h", what, got, want);
    end
endtask

// Counts and flags, printed in decimal with the hex beside it
task automatic check_count(input string what, input logic [31:0] got, input logic [31:0] want);
    cases++;
    if (got !== want) begin
        failures++;
        $display("FAIL %s: got %0d (%h), want %0d (%h)", what, got, got, want, want);
    end
endtask

task automatic check_range(input string what, input int got, input int least, input int most);
    cases++;
    if (got < least || got > most) begin
        failures++;
        $display("FAIL %s: got %0d, want %0d to %0d", what, got, least, most);
    end
endtask

task automatic report_and_finish();
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
endtask
