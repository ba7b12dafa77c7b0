* No device models: the made-up cells are empty subcircuits
