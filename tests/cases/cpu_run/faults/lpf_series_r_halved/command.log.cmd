cd main && bash -eo pipefail -c 'make check-filter'
