* Array check stand-in that reports three unresolved cells whatever the step.
let unresolved_cells = 3
