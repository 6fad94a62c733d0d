* Array check stand-in that reports one unresolved cell after a transient of
* fewer than 100 time points, so only a run with fine steps clears it.
let unresolved_cells = length(time) lt 100
