Made-up inputs for the tests of tools/wireload.py: two signoff run folders, their limits and a pending list.
