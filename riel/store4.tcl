set table {a 1
