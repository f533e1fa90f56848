from .cache import Cache, CacheError, deck_key
from .executor import run_decks
from .render import Deck, render
from .session import DeckError, run_deck

__all__ = ["Cache", "CacheError", "Deck", "DeckError", "deck_key", "render", "run_deck", "run_decks"]
