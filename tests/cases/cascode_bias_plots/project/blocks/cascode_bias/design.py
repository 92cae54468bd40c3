# case design
