* Bench form for CI: the shortest runs that still measure every row
.param short_form = 1
