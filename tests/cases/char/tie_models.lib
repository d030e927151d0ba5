* Model library with an empty tt section, for tie cell decks without the kit
.lib tt
.endl tt
