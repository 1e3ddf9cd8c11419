startup_timer: every node at 0 V, enable raised 5 ns after a rising clock edge as a timer on clk does
.include $ROOT/benches/startup_run.sp
* set after the harness, whose default it overrides: the clock's next edge comes 995 ns after
* enable, so the logic's sampling edge is a whole period away
.param tedge=995n
.end
