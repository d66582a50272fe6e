signoff sim tests/cases/crossings/cell.toml cds --corner slow_low,fast_high --samples 0 -j 2 --out build/crossings/cds_cell
