"""Robin-Hold sizing: square-law hand formulas and gm/ID look-up tables swept from the kit."""
