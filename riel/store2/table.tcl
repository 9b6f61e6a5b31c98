set table {a 2}
