cd /var/tmp/copy/thorn-edge && patch -p1 --batch --forward -i tests/faults/pump_base_doubled.patch
