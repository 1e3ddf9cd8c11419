startup: every node at 0 V, supply and enable rise together, enable 50 ns before a clock edge
.include $ROOT/benches/startup_run.sp
.end
