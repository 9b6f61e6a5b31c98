* case
C0 xcore_da 0 1f
