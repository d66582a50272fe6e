signoff sim tests/cases/crossings/primitives.toml storage --corner fast_high --samples 0 -j 2 --out build/crossings/storage
