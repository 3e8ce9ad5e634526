"""EtchSizer: sizes SKY130 latches and clock gates from their extracted layout."""
