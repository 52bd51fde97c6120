/* a library whose cell group is never closed */
library ("broken") {
    time_unit : "1ns";
    cell ("sable_inv_x2") {
        area : 3.7536;
        pin ("A") {
            direction : input;
        }
}
