* Deliberate test case: a source holds the BL-side node of column 0, row 1 at VDD, so that
* cell stores 1 on its BL side against the .nodeset of every other cell.
vforce xc0r1.{stored} 0 {vdd}
