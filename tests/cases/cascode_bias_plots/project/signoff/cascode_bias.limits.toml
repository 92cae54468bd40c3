# case limits
