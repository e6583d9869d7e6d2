"""kabdq lane benches, measurements and code handling."""
