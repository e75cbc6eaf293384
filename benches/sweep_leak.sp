* sweep_leak: the static bench (benches/static.sp, included whole: its 400 samples, estimator and figures) with a
* bench leakage current i_leak into SM (the summing node XP), for the datasheet's leakage bound (make leak; not a
* sign-off bench). The analysis (doc/datasheet.md) gives 1 %FS for 0.39 nA; a run at ff_hot (125 C) with and
* without the current (--at i_leak=0,0.39n) shows the shift of err at +2 g.
.include static.sp
.param i_leak = 0.39n
* into SM (current flows from node 0 through the source into sm)
ileak 0 sm {i_leak}
.end
