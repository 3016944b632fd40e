cd /var/tmp/copy/thorn-edge && bash -eo pipefail -c 'python3 -m pytest -q tests/test_registers.py'
