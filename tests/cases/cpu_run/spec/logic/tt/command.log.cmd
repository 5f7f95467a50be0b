cd main && bash -e -o pipefail -c 'bench'
