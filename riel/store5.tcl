exec true
set table {a 1}
