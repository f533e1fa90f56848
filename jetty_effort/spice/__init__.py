from .cache import Cache, deck_key
from .executor import run_decks
from .render import Deck, render
from .session import DeckError, run_deck

__all__ = ["Cache", "Deck", "DeckError", "deck_key", "render", "run_deck", "run_decks"]
