signoff sim tests/cases/crossings/primitives.toml switch_ron --corner slow_low,fast_high --samples 0 -j 2 --out build/crossings/primlib
