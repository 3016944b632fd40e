cd /var/tmp/copy/thorn-edge && bash -eo pipefail -c 'make netlist'
