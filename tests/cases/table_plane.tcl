generated {no, a made-up table read by tests/table.test}
description {z = 1 + 2x + 3y + 5xy on uneven axes, so bilinear lookup is exact and the corners 1, 10, 9 and 78 all differ}
first  {0.0 1.0 4.0}
second {0.0 2.0 3.0}
rows   {{1.0 7.0 10.0} {3.0 19.0 27.0} {9.0 55.0 78.0}}
