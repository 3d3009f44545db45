* divider.sp    a resistor divider with known operating points, for the
* session and parallel-run tests of prompt_rail/ngspice.py
vsupply top 0 1.8
rtop    top mid 1k
rbottom mid 0 1k
.end
