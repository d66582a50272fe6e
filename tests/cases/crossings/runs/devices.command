signoff sim tests/cases/crossings/cell.toml operating_devices --schematic --corner slow_low,fast_high --at vout=1.0,1.4 -j 2 --out build/crossings/devices
