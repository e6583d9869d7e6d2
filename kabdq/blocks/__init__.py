"""Block benches, one module a block group; each has run(session) returning its figures."""
