# case configuration
