cd /var/tmp/copy/thorn-edge && patch -p1 --batch --forward -i tests/faults/nsel7_accepted.patch
