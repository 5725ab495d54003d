# A test input: the configuration beside the tight limits adds no row.
