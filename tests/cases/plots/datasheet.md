# Electrical characteristics

<!-- generated electrical table: -->
old table
<!-- end of electrical table -->

## Trim

<!-- generated trim table: -->
old trim
<!-- end of trim table -->

Text after the tables.
