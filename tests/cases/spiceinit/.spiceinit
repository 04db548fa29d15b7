* compatibility mode of the signoff decks
set ngbehavior=hsa
