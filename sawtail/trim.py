"""The sense-enable code of every bench until the production trim table exists."""

CODE = 3
