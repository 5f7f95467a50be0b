cd main && signoff run
