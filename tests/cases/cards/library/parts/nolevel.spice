.model no_level nmos version = 4.5 toxe = 4.1e-9
