cd /var/tmp/copy/thorn-edge && signoff run signoff/mdll.toml --only =spec --out build/signoff/mdll/faults/pump_base_doubled/run -j 2 --seed 0 --items=loop_bandwidth
