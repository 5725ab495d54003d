* Test input of scripts/table.sh (tests/table.rs): stands in for a card.
