# an open-figures list naming a row that passes (test of the checker)
open {block demo view test figure gain corner tt limit "0.99 .. 1.01" measured "1.02 (test case)" why "test" issue 0}
