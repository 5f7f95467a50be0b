cd main && patch -p1
