/* Not a Liberty library: a cell group closes before it opens. */
library ("garbled") {
    time_unit : "1ns";
    } cell ("x") {
}
