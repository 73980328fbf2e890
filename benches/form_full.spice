* Bench form for the datasheet: the long runs
.param short_form = 0
