* nested part
C1 a 0 1f
