# Test inputs the project writes

None are kept as files at this landing: the logic benches' cases (search targets, phases, fractions)
are written into the benches themselves (`tests/rtl/tb_*.sv`), and the measurement tests build
their signals in code (`tests/test_*.py`). The planted faults are patches in `tests/faults/`.
Files taken from elsewhere would go in `tests/fixtures/`; there are none.
