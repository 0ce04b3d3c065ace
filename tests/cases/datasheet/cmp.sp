comparator on its own
.end
