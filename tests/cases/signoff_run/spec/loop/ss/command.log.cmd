cd . && true
